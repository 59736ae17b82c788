==========================
Sizing of rail_clamp_2x
==========================

1. Tool
=======

The sizing tool reads the requirements, margins, assumptions and overrides of the
target file and writes every device size of the block into the sizes file beside it,
which names its generator in its first lines. The cell netlist, the benches and the
layout read their sizes from that file alone, so the target file holds no size.
Device currents come from single-device ngspice runs at each of the nine corners,
kept in the committed device table, and resistor and MiM values from the kit's cards
by hand, with res_xhigh_po's temperature coefficients kept. The gate-current terms of
the loaded cards are listed in the report "Gate current terms in the model cards".

The figures below were printed by the following commands. The first regenerates the
device table, the second the sizes file and its report.

.. code-block:: console

   python3 -m hutch_rail.devices
   python3 -m hutch_rail size targets/rail_clamp_2x.toml --report

The release model takes the clamp's plateau Vp at ss_125 and MP1's turn-on voltage
Vt1 there (MP1 at 1 uA with 1.5 V across it), and gives the on-time after a hit as
tau x ln(Vp / Vt1). The power-up bound takes MP1's current with the lag of rc behind
VDD_H, tau x 3.3 V / 1 ms, as its source-gate voltage. MR is sized to pull MT's gate
from VDD_H back to VDD within the pull-up time, twice over, at ss_125. No bound comes
from catching a planted fault.

2. Sizes
========

The block is built from the sizes in the following table. Transistors are fingers x
w/l and resistors segments x w/l, in um. The first cut is the block before this
sizing, for comparison.

======  ===============  ===============  ==============================
Device  Computed         First cut        Built (override)
======  ===============  ===============  ==============================
MT, MB  328 x 4/0.15     300 x 4/0.15     as computed
MP1     1 x 5/0.5        24 x 5/0.18      40 x 5/0.18 (mp1_spike)
MP2     1 x 5/0.18       20 x 5/0.5       4 x 5/0.18 (mp2_spike)
MK      1 x 2/0.5        1 x 2/0.5        as computed
MR      1 x 5/0.15       4 x 5/0.15       as computed
MS      1 x 0.5/4        1 x 0.5/4        as computed
C1, C2  41.01 x 41.01    41 x 41          as computed
R1      1 x 0.35/20      4 x 0.35/20      as computed
RT      4 x 0.35/15.51   3 x 0.35/23      as computed
R2      1 x 0.69/7.94    1 x 0.69/0.51    1 x 0.69/0.51 (r2_shortest)
RM      2 x 0.35/10.25   2 x 0.35/10      as computed
======  ===============  ===============  ==============================

Three overrides remain, each with its reason and its schematic runs in the target
file. The pull-up equations cannot see the turn-on spike in the first 0.2 ns of the
pulse, which sets the peak at the cold corners. Two changes of the first cut brought
the spike down. MP2 moved to short 5/0.18 um fingers, so that its gate couples less
charge into bias and the keeper MK stays off through the edge, and MP1 grew from 24 to
40 fingers. On the schematic at ss_125 the peak fell from 4.73 V to 4.25 V with these
two changes. The widths of MT and MB, the MiMs and the RC network follow the equations.

The margin on the plateau was raised from 0.5 V to 0.8 V, so that the plateau at
ss_125 is sized to 4.2 V, because on the extracted netlist the peak at ss_125 was
4.49 V with the 0.5 V margin (296 fingers), at the project's 4.5 V goal. The gate-load
margin on rc was lowered from 10 to 5. On the schematic with MP1 at 40 fingers, MiM
sides from 35 um to 58 um moved the pulse peak at ss_m40, ss_125, ff_125 and ff_m40 by
at most 0.01 V, while the margin of 10 would have needed 58 um sides and 6700 um2 of
MiM, past the RC network's share of the area budget.

3. Conditions
=============

Each condition of the equations, the corner at which it binds and its margin are
listed in the following table, with the overrides applied.

===========  ========  =====================================================  ========
Condition    Corner    Figures                                                Margin
===========  ========  =====================================================  ========
plateau      ss_125    channels 3.49 V + 1 A x (0.41 + 0.3) Ohm = 4.20 V      1.001
                       against 5.0 V less 0.8 V
hold         ss_125    on-time 2.84 x 149 ns = 425 ns against 240 ns          1.77
powerup      ff_125    lag 0.81 mV, MP1 97 nA against 10 uA / 2               51
powerup      ff_m40    lag 1.25 mV, MP1 65 pA against 10 uA / 2               7.8e4
rc_load      ss_m40    1.50 pF against 5 x 300 fF of gates on rc              1.00
rc_area      layout    3371 um2 against 0.4 x 12000 um2                       1.42
standby      tt_27     6.10 nA against 50 nA                                  8.2
standby      ff_125    614 nA against 1710 nA / 1.5                           1.86
bias_budget  tt_27     4.03 nA against 20 nA                                  5.0
bias_leak    ff_125    44.1 nA against 10 x 10 pA                             441
cmid_band    ff_125    19.5 uV from VDD_H / 2 against 0.15 V                  7700
mp1_pullup   ss_125    63.5 mA against 721 uA                                 88
mp2_pullup   ss_125    6.42 mA against 360 uA                                 18
release      ss_125    MR 1.38 mA against 2 x 1.64 pF x 1.5 V / 7.5 ns        2.10
keeper       ff_125    34.0 uA against 10 x 12.4 nA                           273
top_rise     ff_125    402 kOhm x 124 nA = 50 mV against 50 mV                1.00
top_load     ss_125    10.7 uA against 0.01 x 63.5 mA                         59
gate_feed    ff_m40    2.13 kOhm x 29 fF = 63 ps against 1 ns                 16
===========  ========  =====================================================  ========

4. Predictions against the schematic
====================================

The tool's predictions were compared with schematic runs of the same sizes, rendered
from the sizes file, by the test file of the predictions. The figures are listed in
the following table.

==========================  =========  ==========  ========  ==========
Figure                      Predicted  ngspice     Ratio     Tolerance
==========================  =========  ==========  ========  ==========
Standby current, tt_27      6.10 nA    5.52 nA     1.10      1.5 times
Standby current, ff_125     720 nA     661 nA      1.09      1.5 times
Clamp channels at 1 A,      3.49 V     3.52 V      0.991     10 %
ss_125, near 90 ns
tau, tt_27                  248 ns     250 ns      0.993     10 %
==========================  =========  ==========  ========  ==========

The clamp voltage is compared on the channels alone, since the schematic has no
contacts or buses. The tau run holds R1 and the two MiMs of the sized cell alone,
stepped by 1 V.

5. Predictions against the extracted block
==========================================

The predictions are compared with the extracted netlist in the following table. The
leakage and plateau figures come from the clean-clone CI run of the commit that built
the block from the sizes file (.ci/run with an empty HOME, 1369 s of signoff). tau
came from the power-up lag of rc on a fresh extraction of the same layout, divided by
the ramp's slope, printed by 'python3 -m hutch_rail.study extracted_tau'.

==========================  =========  ==========  ========
Figure                      Predicted  Extracted   Factor
==========================  =========  ==========  ========
Standby current, tt_27      6.10 nA    5.52 nA     1.10
Standby current, ff_125     614 nA     589 nA      1.04
VDD_H at 1 A, ss_125,       4.20 V     3.99 V      1.05
at 90 ns
tau, tt_27                  248 ns     267 ns      0.93
tau, ss_125                 149 ns     202 ns      0.74
tau, ff_m40                 380 ns     341 ns      1.11
==========================  =========  ==========  ========

The tool's plateau holds 0.71 Ohm of contacts and buses, more than the extraction
found, so it lies 5 % high. The device table and every project run use ngspice's hsa
mode, as the kit's start-up file and signoff's runs do, because several devices sit on
a model bin edge. The extracted tau at tt_27 is 7 % longer than the hand
value because the extraction adds wiring capacitance on rc. At ss_125 and ff_m40 the
difference is mostly the resistors' temperature drift, which the tool keeps and
ngspice drops (the row of the pending list on resistor temperature). With every R1 body
scaled by the kit's factor the schematic's tau was 150 ns at ss_125 and 382 ns at
ff_m40, within 1 % of the prediction.

6. Before and after
===================

The block's figures before and after the re-sizing are listed in the following table,
each the worst over the nine corners unless a corner is named. The first-cut figures
come from the clean-clone CI run of the previous change, the re-sized ones from the
CI run named in section 5.

=================================  ==================  ==================
Figure                             First cut           Re-sized
=================================  ==================  ==================
Pulse peak, unpowered              4.847 V, ss_125     4.410 V, ss_125
Pulse peak, powered                7.12 V, ss_m40      6.49 V, ss_m40
Standby, tt_27                     5.36 nA             5.52 nA
Standby, ff_125                    509 nA              589 nA
Power-up current                   0.52 uA, ff_125     0.60 uA, ff_125
Worst device pair                  1.80 V              1.80 V
Worst pair, sequence rule          1.813 V, ff_125     1.813 V, ff_125
Area                               10400 um2           10639 um2
=================================  ==================  ==================

The margins cost 239 um2, about 2 % of the first cut's area. The wider clamp (328
against 300 fingers), the larger MP1 and RT's four segments are mostly paid for by the
single R1 segment and the smaller MP2 and MR. The powered pulse stays above its 5.0 V
row and the 4.5 V goal, and the report "Powered pulse of rail_clamp_2x" holds the
attempts.

7. Layout
=========

The layout reads the same sizes file. Twenty variants of it, each changing one
size of the committed sizes file, were drawn and run through signoff's DRC and LVS
outside CI: finger counts of every transistor, MP1's length, R1, RT and RM segment
counts and lengths, R2's length and MiM sides of 30 um and 60 um. Eighteen passed
both. The stack devices' finger count was not drawn (fixed since, by drawing their
fingers as one finger of the whole width, and passed on a rerun), and a clamp finger
width of 3 um stopped the layout writer, because MR's island is as tall as MT's
fingers and MR's 5 um fingers no longer fit. The clamp finger width is fixed at 4 um
by the tool.

8. Planted fault
================

The planted fault sizing_us_for_ms reads the 1 ms power-up time as 1 us in the lag of
rc. The tool's tests then fail, among them the unit checks of the lag and of the
longest tau, and every run of the tool stops with an empty RC window.
