=============
rail_clamp_2x
=============

This page is written by hand until the datasheet generator exists. It holds the
ports, the power sequence rule and the limit of powered operation.

1. Ports
========

rail_clamp_2x is the RC-triggered power-rail ESD clamp for a 3.3 V rail over a 1.8 V
core supply, built from 1.8 V devices only. Its ports are listed in the following
table.

=======  =========  =======  ==========================================================
Port     Direction  Nominal  Description
=======  =========  =======  ==========================================================
VDD_H    inout      3.3 V    Protected rail. VDD_H - VDD must never exceed 1.8 V.
VDD      input      1.8 V    Bias rail, floating during an ESD event. VDD must never
                             exceed VDD_H.
VSS      inout      0 V      Ground and substrate
=======  =========  =======  ==========================================================

2. Power sequence
=================

The two rails must ramp together. VDD_H minus VDD must never exceed 1.8 V, and VDD
must never exceed VDD_H, during power-up, power-down and any fault of either supply.
VDD must be driven, not left floating, whenever VDD_H is above 1.8 V. VDD_H must
never slew faster than 3.3 V/ms, the rate of the specified 1 ms power-up, whether
VDD is up or not. With VDD up, a step of 1.5 V at 0.05 V/us already lifts the
clamp's mid node to 2.08 V at ff 125 C (the review of the mid bleed resistor in the
design review). With VDD undriven, an edge faster than the RC constant is an ESD
event to the detector, and the clamp draws supply current for its on-time.
With VDD held at 0 V and VDD_H at 3.3 V, MR, MT, MP1 and R1 see 3.3 V across a
terminal pair. With VDD at 1.8 V and VDD_H at 0 V, the clamp draws milliamperes from
VDD into VDD_H. Both cases are given in the report "Rail order at tt 27 C".

At the edges of this rule no terminal pair exceeded 1.813 V at any corner of the
extracted netlist, and the current drawn from VDD_H stayed below 0.99 uA at ff_125 and
ff_m40, with VDD up and with VDD undriven (rows sequence_stress and
sequence_clamp_current of the full signoff run of the re-sized block, named in section
5 of the report "Sizing of rail_clamp_2x"). On the schematic a gap of
1.9 V let MT's drain-source pair reach 2.008 V at ff -40 C (report "Rail order at
tt 27 C", section 5).

3. Powered operation
====================

A 1 A, 100 ns pulse into VDD_H while both rails are up (VDD at 1.8 V, VDD_H held at
3.3 V through 100 Ohm) is not held to 5.0 V. VDD_H reaches 5.91 V to 6.45 V over the
nine corners of the re-sized block, in a spike within the first 0.2 ns. The clamp lets
go after the pulse, and 20 us later the supply current is within 0.8 % of its standby
value at every corner (rows pulse_peak_powered and powered_release of the signoff run
named in section 5 of the report "Sizing of rail_clamp_2x"). The first-cut block
reached 6.43 V to 7.12 V, and the attempts to lower it are in the report "Powered
pulse of rail_clamp_2x".
