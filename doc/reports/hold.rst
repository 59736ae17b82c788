======================
Hold after a fast edge
======================

1. The bench
============

The row clamp_hold of both clamps asks that the clamp stay on for at least 200 ns
after a fast edge, at every corner, after extraction. The hold bench steps the
protected rail (VDD_H of rail_clamp_2x, with VDD floating on 1 GOhm and 100 pF; VDD
of rail_clamp_1x) from 0 V to its nominal voltage with a 2 ns edge through 10 Ohm,
and prints on_time_ns, the time from the start of the edge until the current drawn
from the step first falls below 10 mA. The run stops at the first time point after
5 ns where the current is below 10 mA, and otherwise ends at 6 us, so that a hold
longer than the run, or a clamp that never draws 10 mA, leaves the measure without a
value and fails the run. The resistor-temperature bench runs the same deck at ss_125
with every res_xhigh_po body scaled by the kit's factor (row clamp_hold_rtemp).

The step bound was chosen on runs by hand, with hutch_rail.sim outside CI. On a
10 nF capacitor charged through the 10 Ohm, where the hold is known by hand
(350.66 ns from 3.3 V, 290.04 ns from 1.8 V), the trapezoidal rule read the 1.8 V
hold within 0.1 % with a 20 ns bound, and Gear's method read it 1.2 % short with a
20 ns bound and 7 % short with a 50 ns bound. The tests of the resistor-temperature
bench hold the bench to those hand figures within 1 %. On the schematic of
rail_clamp_2x a run that stops at the first fall read the same hold as a run to
6 us within 0.2 % (ss_m40 and ff_125), with 59 and 97 points against 338 and 333.

2. On the schematics
====================

The hold of each schematic, rendered from the committed target files, is listed in
the following table. The runs were made by hand with hutch_rail.sim and the
committed hold bench, outside CI.

=======  ================  ================
Corner   rail_clamp_2x     rail_clamp_1x
=======  ================  ================
tt_27    641.9 ns          1809.5 ns
tt_m40   547.4 ns          1733.0 ns
tt_125   845.1 ns          1736.5 ns
ss_m40   392.7 ns          1271.5 ns
ss_27    448.2 ns          1393.9 ns
ss_125   577.3 ns          1935.3 ns
ff_m40   756.5 ns          2087.2 ns
ff_27    889.7 ns          2567.2 ns
ff_125   1205.6 ns         3147.4 ns
=======  ================  ================

3. How the clamps let go
========================

In rail_clamp_2x at tt_27 the clamp first holds VDD_H at 1.34 V (196 mA through the
10 Ohm) while rc charges towards it. Once VDD_H is about 0.7 V above rc, MP1 no longer
holds the clamp's gate fully against MR, VDD_H rises, and from then on it climbs with
rc, 0.78 V to 0.90 V above it, from 1.55 V at 200 ns to 3.27 V at 660 ns, while MR
charges the floating VDD to about 1.4 V. The current falls below 10 mA when VDD_H is
within about 0.1 V of 3.3 V. The hold is therefore set by tau, the first stage's switch
point (MP1 against MR), and the climb.

rail_clamp_1x holds VDD at 0.96 V (84 mA) while rc charges. Its first stage switches
near rc = 0.55 V (about 1 us at tt_27), but at a 0.96 V rail the chain lets go in
bursts: VDD rises for some tens of nanoseconds, the rise couples through the chain,
and the clamp turns back on, several times, before the current stays below 10 mA. The
first fall below 10 mA, which the row reads, therefore moves with the step control:
at tt_27 the schematic read 1754 ns with Gear's method and a 50 ns bound, 1936 ns
with a 5 ns bound, 1959 ns with a 20 ns bound, and 1810 ns with the committed bench
(trapezoidal rule, 20 ns, stopping at the first fall); the extracted netlist read
2035 ns and 1975 ns with Gear's method and the trapezoidal rule at 20 ns. Every
reading is far above the 200 ns of the row, so the row does not depend on which one
is taken, but the burst release is the same loop that oscillates under a powered
pulse (report "CI time", section 8.2), and it stays open for the block's next
trigger.

4. The sizing tool's prediction
===============================

The sizing tool predicts the hold in the hold bench at tt_27 and ss_125 and writes it
into the sizes file (hold_tt_27, hold_ss_125). Its rail is the voltage at which the
clamp's channels, contacts and buses carry the current that the rest of the 10 Ohm
leaves, and its hold has two phases. First rc charges towards that rail with tau until
the rail is the first stage's switch point above rc (MP1 against MR in rail_clamp_2x,
with VDD taken at 0 V, and MP1 against MN1 in rail_clamp_1x, from the kit's device
data). Then the clamp lets go only as fast as rc follows: the rail stays the switch
point above rc, which rises at that switch point over tau, until the rail is within
10 mA x 10 Ohm of its nominal voltage. The model leaves out the chain's own turn-off
and MR charging the floating VDD. The predictions against the schematics of section 2
are listed in the following table.

=============  ======  =========  =========  =====
Block          Corner  Predicted  Schematic  Ratio
=============  ======  =========  =========  =====
rail_clamp_2x  tt_27   533.4 ns   641.9 ns   0.83
rail_clamp_2x  ss_125  367.9 ns   577.3 ns   0.64
rail_clamp_1x  tt_27   1675.9 ns  1809.5 ns  0.93
rail_clamp_1x  ss_125  1282.0 ns  1935.3 ns  0.66
=============  ======  =========  =========  =====

The tests of the predictions hold the ratio of prediction to schematic between 0.55
and 1.25 at both corners, which a prediction off by a factor of 2 either way fails.
A first version with the first phase alone read 0.44 to 0.56 of the schematic's hold.

5. After extraction
===================

The row clamp_hold read the following figures on the extracted netlists in the
clean-clone CI run of commit 0f3bd40, with the ratio to the schematic of section 2.
The extracted tau is 7 % to 8 % longer than the schematic's at tt_27 (266.6 ns and
1379 ns, read as the lag of rc over the power-up ramp), and the holds follow it.

======  =============  ==============  =============  ==============
Corner  rail_clamp_2x  Over schematic  rail_clamp_1x  Over schematic
======  =============  ==============  =============  ==============
tt_27   675.4 ns       1.05            1974.5 ns      1.09
tt_m40  576.6 ns       1.05            1823.5 ns      1.05
tt_125  891.3 ns       1.05            2788.3 ns      1.61
ss_m40  431.6 ns       1.10            1406.7 ns      1.11
ss_27   476.8 ns       1.06            1455.3 ns      1.04
ss_125  614.8 ns       1.07            2029.8 ns      1.05
ff_m40  789.5 ns       1.04            2330.4 ns      1.12
ff_27   929.9 ns       1.05            2569.1 ns      1.00
ff_125  1261.8 ns      1.05            4036.2 ns      1.28
======  =============  ==============  =============  ==============

The shortest holds are 431.6 ns (rail_clamp_2x) and 1406.7 ns (rail_clamp_1x), both
at ss_m40, against the 200 ns of the row. With every res_xhigh_po body at the kit's
factor for ss_125, the same run read 481.5 ns and 1594.1 ns (row clamp_hold_rtemp).

6. Against a hand estimate
==========================

The extracted hold at tt_27 was compared once with the two-phase estimate of section 4,
worked from the extracted tau, the rail that the tool finds held by the clamp, and the
first stage's switch points at that rail and at the end of the climb, read from the
kit's device data (``python3 -m hutch_rail.study hold_estimate_2x`` and
``hold_estimate_1x``, on the netlists of the CI run of 0f3bd40, run by hand outside
CI).

=============  ========  ========  ==========  ==========  ===========  ========  =====
Block          tau (ns)  Rail (V)  Switch at   Switch at   First phase  Estimate  Ratio
                                   rail (V)    end (V)     (ns)         (ns)
=============  ========  ========  ==========  ==========  ===========  ========  =====
rail_clamp_2x  266.6     1.488     0.735       1.069       187.9        572.5     1.18
rail_clamp_1x  1379      0.989     0.460       0.821       1057         1803      1.10
=============  ========  ========  ==========  ==========  ===========  ========  =====

The ratio is the extracted hold (675.4 ns and 1974.5 ns) over the estimate. A hold off
by a factor of 2, or a tau or switch point taken from the wrong corner or the wrong
device, would show as a ratio near 0.6 or 2.4.

7. The planted capacitance cuts
===============================

rail_clamp_1x's fault rc_cut_tenfold, which cuts C1 tenfold, now points at clamp_hold.
In the CI run of 0f3bd40 it was caught: the hold read 173.0 ns to 311.8 ns over the
nine corners, three of them under 200 ns, the shortest at ss_125. On the schematic
the same cut read 133.5 ns to 291.1 ns. rail_clamp_2x's cut (mim_cut_tenfold) stays on
pulse_peak_vddh, which caught it at 8.34 V at ss_m40 in the same run. Its hold was read
once by hand on the faulted netlist that signoff extracted in that run: 30.0 ns at
ss_m40, 67.3 ns at ss_125, 65.2 ns at tt_27 and 157.4 ns at ff_125, so clamp_hold would
catch it as well.

8. Cost
=======

In the CI run of 0f3bd40 the hold bench took 116 s of ngspice analysis over the nine
corners of rail_clamp_2x (60 to 101 points a run) and 2324 s over those of
rail_clamp_1x (132 to 3339 points), and the resistor-temperature hold of rail_clamp_1x
252 s more. The burst release of section 3 costs rail_clamp_1x up to 14 Newton
iterations a point, so its hold runs are the most expensive benches of the block after
the powered pulse. The whole CI job took 4655 s on two cores, against 3930 s before the
hold bench (report "CI time").

9. After the gate coupling
==========================

The sections above describe rail_clamp_1x before its trigger changed (report
"Powered pulse of rail_clamp_1x", section 4). The block now has MC, a smaller chain,
a smaller C1 and long MN3 and MG, which drain the clamp gate over a few hundred
nanoseconds once the chain has let go. In a signoff run of the working copy of the
commit that makes MN3 and MG long, the hold read 1823 ns (ss_27) to 3851 ns
(ff_125), and the hold bench took 362 to 1349 Newton iterations a run, against 998 to
23771 with the short pull-downs (the spec run of commit d754c41's working copy),
because the release no longer comes in bursts.

The slow drain also sets a floor under the hold. With C1 cut tenfold the hold read
590 ns (ss_m40) to 804 ns (ff_125) in the same run, so clamp_hold no longer catches
rc_cut_tenfold. It stays in as a listed miss, and the same patch, judged on
pulse_peak_vdd_powered as the fault rc_cut_tenfold_powered, is caught there, because
with a tenth of tau rc follows VDD through a powered pulse and the chain lets VDD
climb (4.23 V at ss_m40, 3.71 V at tt_27 and 3.62 V at ss_125 in runs by hand of the
faulted netlist that signoff extracted, against 3.6 V).
