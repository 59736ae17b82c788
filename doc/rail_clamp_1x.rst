=============
rail_clamp_1x
=============

rail_clamp_1x is the RC-triggered power-rail ESD clamp of a 1.8 V rail, built from
1.8 V devices only. res_xhigh_po R1 and cap_mim_m3_1 C1 sense a fast VDD edge, and
three inverters drive the gate of one nfet_01v8 clamp MN in 4 um fingers, with
substrate taps between groups of ten and a p+ guard ring round the block. The first
inverter is skewed high, so that a hit on a powered rail, with rc at 1.8 V, trips it
once VDD is about 1.2 V above rc. MG, an nfet gated by rc, pulls the clamp gate down
while rc is high, so that the clamp lets go after a powered hit. The sizing tool sizes
every device from targets/rail_clamp_1x.toml.

Every measured figure on this page comes from a whole signoff run of the block on the
working copy of the commit that adds it, on the netlist extracted from the layout with
the resistance and capacitance of the wiring.

1. Ports
========

The ports are listed in the following table.

=====  =========  =======  ==========================
Port   Direction  Nominal  Description
=====  =========  =======  ==========================
VDD    inout      1.8 V    Protected rail
VSS    inout      0 V      Ground and substrate
=====  =========  =======  ==========================

2. Operating conditions
=======================

The block is specified over nine corners: tt, ss and ff at -40 C, 27 C and 125 C,
with VDD at 1.8 V. Slow transistors are paired with low resistance and capacitance,
the short RC constant, and fast transistors with high, the long RC constant. VDD
must not ramp faster than the specified 1 ms power-up through a source that cannot
supply the clamp's current, because no bench checks a faster ramp (design review,
section 6, finding 4).

3. Specification
================

The results are listed in the following table, each the worst over the corners of its
row. Rows marked stretch are targets beyond the specification.

==============================  =============  =========  ======  ========  =========
Row                             Limit          Worst      Unit    Where     Status
==============================  =============  =========  ======  ========  =========
standby_current                 at most 150    1.59       nA      tt_27     met
pulse_peak_vdd                  at most 3.6    2.74       V       ss_125    met
pulse_peak_vdd_powered          at most 3.6    4.23       V       ss_m40    missed
powerup_clamp_current           at most 10     2.11       uA      ff_125    met
device_stress                   at most 1.98   1.80       V       tt_27     met
clamp_area                      at most 30000  16823      um2     layout    met
standby_current_hot             at most 1710   241        nA      ff_125    met (stretch)
pulse_turn_on                   at most 15     1.99       ns      ss_125    met (stretch)
turn_on_clamp                   at most 15     2.00       ns      ss_125    met (stretch)
ramp_trigger_vdd                at most 3.6    1.38       V       ss_m40    met
ramp_clamp_current              at least 1     2.28       A       ss_125    met
powered_release                 at most 1.1    1.0006     ratio   tt_m40    met
==============================  =============  =========  ======  ========  =========

The last four rows are the project's own. turn_on_clamp and the two ramp rows read the
clamp's own current, summed over every finger on VDD of the extracted netlist, under
the 1 A pulse and a 0 to 5 V ramp in 10 ns. powered_release is the supply current
20 us after the powered pulse over its value before it.

The powered pulse is missed by 0.63 V at ss_m40. The first stage regulates VDD near rc
plus its trip voltage for the whole pulse, and the extracted wiring slows that loop.
The miss and three attempts are in the report "Powered pulse of rail_clamp_1x". The
device_stress_mismatch row is run over 30 fixed-seed samples at tt_27, with the
standby current printed beside the terminal pairs, since every pair of a block on one
rail is pinned by the rail.

4. Planted faults
=================

Each fault is a patch applied to a copy of the project, and must make the named row
fail where it passes without the fault. The faults are listed in the following table.
rc_cut_tenfold is a listed miss in the pending list: the block's tau is long for the
powered row, and a tenth of it still holds the clamp through most of the pulse.

==================  ====================================  =============================
Fault               Mechanism                             Caught by
==================  ====================================  =============================
rc_cut_tenfold      C1 cut tenfold, so tau falls to a     not caught: pulse_peak_vdd
                    tenth                                 read 2.87 V at ss_m40
clamp_width_halved  MN cut to 198 fingers                 pulse_peak_vdd, 4.54 V at
                                                          ss_125
stage_removed       The middle inverter removed, so the   standby_current, 0.58 A at
                    chain is even and the clamp is on     tt_27
                    in standby
guard_ring_dropped  The guard ring left out of the        the guard-ring check, through
                    layout (planted in the 2xVDD          the 2xVDD clamp's signoff
                    clamp's list, checked on both)        configuration
==================  ====================================  =============================

5. Layout
=========

The guard-ring and tap checks measure, on this block, a ring of 0.41 um on every side
with contacts at 0.34 um, closed round all 40 finger groups, and 2.80 um from the
farthest point of any clamp finger to its nearest tap, against 3 um.
