=============
rail_clamp_2x
=============

This page is written by hand until the datasheet generator exists. It holds the
ports and the power sequence rule only, and gives no signoff figure.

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
VDD must be driven, not left floating, whenever VDD_H is above 1.8 V. While VDD is
up, VDD_H must rise no faster than 3.3 V/ms, the rate of the specified 1 ms
power-up. A step of 1.5 V at 0.05 V/us already lifts the clamp's mid node to
2.08 V at ff 125 C (the review of the mid bleed resistor in the design review).
With VDD held at 0 V and VDD_H at 3.3 V, MR, MT, MP1 and R1 see 3.3 V across a
terminal pair. With VDD at 1.8 V and VDD_H at 0 V, the clamp draws milliamperes from
VDD into VDD_H. Both cases are given in the report "Rail order at tt 27 C".

At the edges of this rule no terminal pair exceeded 1.953 V at any corner of the
extracted netlist (row sequence_stress of the full signoff run at the merge of the
mid bleed resistor). On the schematic a gap of 1.9 V let MT's drain-source pair reach
2.008 V at ff -40 C (report "Rail order at tt 27 C", section 5).
