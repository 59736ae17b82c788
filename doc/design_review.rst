=============
Design review
=============

1. Findings of the first review
===============================

The plan was reviewed once before design work began, in the design review of the
first plan. Each finding, its fix and the test or run that covers it are listed in
the following table. A pending item is named by its row in the signoff pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 27 40

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Nothing releases the clamp, so a tenfold MiM cut passes the pulse row
     - High
     - Release device MR (20/0.15 um, own p-well at VDD) from top to VDD, gated by rc
     - The planted fault mim_cut_tenfold, caught by pulse_peak_vddh on the
       RC-extracted netlist at 5.22 V (ss -40 C) in the full signoff run at the
       merge of the mid bleed resistor. The schematic run in the report "RC capacitance cut at ss
       125 C" gave 5.12 V for the cut against 4.77 V nominal, but MR did not release
       within the 100 ns pulse, and the cut is caught only through its turn-on
       spike (section 3, finding 4).
   * - 2
     - After a release the clamp regulates, and the tau window criterion was wrong
     - High
     - Fault defined as both MiMs cut tenfold. The catch condition is dropped from
       sizing (see case 2 below)
     - The sizing tool's tau window, with no catch condition (report "Sizing of
       rail_clamp_2x"), from which the block is built. The fault entry is
       planted, as for finding 1.
   * - 3
     - Power-up false trigger at 125 C through MP2's leakage
     - High
     - MP2 lengthened to 0.5 um, keeper kept on the bias node
     - powerup_clamp_current at all nine corners, 6.18 uA at worst (ff 125 C),
       and the planted fault keeper_removed, which the same row catches at
       1839 uA (full signoff run at the merge of the mid bleed resistor).
   * - 4
     - Contact and bus resistance left out of the pulse budget
     - Medium
     - Locked limits set parasitics = "rc". Sizing adds a series-resistance term,
       about 1600 to 2000 um per device
     - pulse_peak_vddh on the RC-extracted netlist, 4.894 V at worst (ss 125 C)
       with the plan's first-cut 1200 um per device, and 4.410 V with the
       sizing tool's 1312 um and a 0.8 V margin on the plateau (report "Sizing of
       rail_clamp_2x", section 6). The tool's clamp width adds contacts and
       buses, and its channel voltage at 1 A was within 1 % of the schematic
       (test test_clamp_voltage_at_one_ampere).
   * - 5
     - The pulse peak is a turn-on spike near 0.3 ns
     - Medium
     - Pulse bench measures from t = 0 with a 10 ps step over the first 5 ns
     - The committed pulse bench. The spike at ss 125 C is 4.77 V on the present
       schematic (report "RC capacitance cut at ss 125 C"). It was 5.16 V before R2
       was cut to about 1.6 kOhm, because MP2's gate followed top through its gate
       capacitance and turned MP2 off.
       The sizing tool does not predict the spike, and says so in its report.
   * - 6
     - RC spread of 2.5x across corners, with ff -40 C as the long-RC corner
     - Medium
     - Corner table carries the temperature coefficients. Hold at ss 125 C,
       power-up lag at ff -40 C
     - The sizing tool's RC window, with the hold at ss_125 and the power-up at
       ff_125 and ff_m40, and its tau at tt_27 within 0.6 % of an ngspice run (test
       test_rc_constant). Hand values and ngspice checks are in the report "RC
       constant window", which also shows that ngspice drops the resistor's
       temperature coefficients; the rtemp bench stands in for that in signoff.
   * - 7
     - CI time budget does not close
     - Medium
     - About 20 s per run with a bounded step, fault rebuilds counted, whole signoff
       run timed under 45 minutes
     - The timing line that the signoff make target prints in CI. With KLU as
       ngspice's solver the whole run took 607 s and 634 s in two clean-clone runs
       of the CI job on 8 cores, and a pulse run on the extracted netlist about
       1.5 minutes (eight times longer with ngspice's default solver). The 20 s per run target is not met, and
       no run on two cores was made.

2. Cases of the second review
=============================

The two cases of the second review and their outcome are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Case
     - Outcome
     - Fix and cover
   * - 1, rail order
     - At tt 27 C with VDD at 0 V, MR, MT, MP1 and R1 see 3.30 V, above 1.98 V.
       With VDD_H at 0 V no pair exceeds 1.80 V, but 6.76 mA flows from VDD into
       VDD_H (report "Rail order at tt 27 C").
     - Sequence rule for the user in the port table of the rail_clamp_2x datasheet:
       VDD_H at most 1.8 V above VDD, and VDD never above VDD_H. At the edges of
       that rule the row sequence_stress of the project's signoff configuration
       gave at most 1.953 V over the nine corners on the extracted netlist, after
       the mid bleed resistor of section 3 was added. On the schematic a 1.9 V gap
       reached 2.008 V at ff -40 C (same report, section 5).
   * - 2, tau window
     - Hand tau is 597 ns at ss 125 C and 1518 ns at ff -40 C. The power-up lag at
       ff -40 C is 5.0 mV against the 0.75 V that turns MP1 on, and the on-time at
       ss 125 C is 1551 ns with the temperature factor kept (report "RC constant
       window"). The window holds.
     - Sizing rule in that report, now the sizing tool's window, from which the
       block is built (tau 248 ns at tt_27 on the hand values).

3. Review of the mid bleed resistor
===================================

The sequence-edge stress on the extracted netlist found that, with VDD up and
VDD_H still ramping, the deep n-well and MT's drain junctions couple VDD_H into
mid, which has no DC path of its own. Mid rose to 2.06 V at ss 27 C, above top, so
MB's drain-source pair passed 1.98 V. A bleed resistor RM from mid to VDD was
proposed, and a reviewer who saw only the requirements, the plan and the proposal
worked cases through it on the extracted netlist with RM added by hand. The
findings and their outcome are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 29 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Outcome
   * - 1
     - VDD_H stepped from 1.8 V to 3.3 V in 3 us with VDD held: a 590 kOhm RM let
       mid reach about 2.0 V at ss 27 C
     - Medium
     - RM cut to about 150 kOhm, and a slew limit on VDD_H in the datasheet
     - RM is two 10 um segments of res_xhigh_po. A step at 0.5 V/us still gave
       2.57 V at ff 27 C, 0.15 V/us gave 2.30 V and 0.05 V/us 2.08 V at ff 125 C,
       with MP1's leakage lifting top while MR is weak, so the datasheet limits
       VDD_H to the 3.3 V/ms of the specified power-up while VDD is up. Figures from
       ``python3 -m hutch_rail.stress --corner ff_125 --netlist
       build/extracted/rail_clamp_2x.spice --step 0.05``.
   * - 2
     - VDD shorted to VSS with VDD_H at 3.3 V puts all of VDD_H across MT
     - Low
     - Rule in the datasheet
     - Outside the sequence rule (VDD_H at most 1.8 V above VDD), and as bad
       without RM.
   * - 3
     - VDD left floating with VDD_H up floats VDD and mid near VDD_H at ff 125 C
     - High, not caused by RM
     - Rule in the datasheet
     - The datasheet requires VDD to be driven whenever VDD_H is above 1.8 V.
   * - 4
     - The tenfold RC capacitance cut is caught only by the turn-on spike, about
       0.1 V over the limit at ss 125 C
     - Medium, not caused by RM
     - Judge the regulated climb after the spike
     - Open. The fault is caught in CI, but by a margin of about 0.1 to 0.2 V.
   * - 5
     - MP2's drain-source pair reaches 1.953 V at ff 125 C in the VDD-first edge
     - Low, not caused by RM
     - A longer or narrower MP1, from the sizing tool
     - MP1 was lengthened to 0.18 um for the sequence rule's clamp current
       (section 4, finding 3.3). sequence_stress then gave 1.813 V at ff_125 in
       the full signoff run of the block as committed, and 1.813 V on the
       re-sized block.
   * - 6
     - Value of RM
     - Low
     - About 150 kOhm
     - No case was found in which a smaller RM did worse. Adopted.

4. Review of the changed plan
=============================

The plan's changed sections were reviewed once by reading, in section 3 of the
design review of the plan. Each finding and the test or run that covers it are
listed in the following table. Findings that belong to parts not built yet are
named by their row in the signoff pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 3.1
     - The longest tau in the window breaks power-up at ff 125 C, because MP1
       leaks about 6 uA with no lag
     - High
     - The window's upper bound is MP1's current at the power-up lag against
       the 10 uA row, at ff 125 C and ff -40 C
     - The sizing tool's power-up bound, tested with either corner binding
       (test test_powerup_binds_at_the_leakier_corner). The block is built from
       the tool's sizes, and powerup_clamp_current at all nine corners gave
       0.60 uA at worst (ff_125) in the clean-clone CI run of the re-sized block
       (report "Sizing of rail_clamp_2x").
   * - 3.2
     - The 1.8 V clamp is specified only unpowered
     - High
     - The locked table of rail_clamp_1x holds pulse_peak_vdd_powered, 3.6 V at
       every corner
     - Not built yet. Pending: ``rail_clamp_1x:*``.
   * - 3.3
     - The sequence rule allows edges that fire the clamp, and no check runs
       at the fastest allowed slew
     - High
     - The datasheet bounds VDD_H to 3.3 V/ms at all times, VDD up or not. The
       rule's edges run at that slew, with VDD up and undriven
     - Row sequence_clamp_current of the project's signoff configuration, at
       ff_125 and ff_m40, on the edges of the rule with VDD up and undriven. The
       full signoff run of the first-cut block with this row gave 10.36 uA at
       ff_125, in the VDD_H-first edge at the full 1.8 V gap, from MP1's off-state
       current. MP1 was lengthened from 0.15 um to 0.18 um (24 fingers of 5 um),
       and the full signoff run of the block as committed gave 0.61 uA. The
       undriven edges drew 0.72 uA at most.
   * - 3.4
     - The turn-on measure cannot name devices on the extracted netlist
     - Medium
     - Turn-on becomes a command bench of its own that sums the current of
       every nfet terminal on VDD_H
     - The command bench clamp_current sums the current of every nfet finger
       on VDD_H of the extracted netlist, under the pulse and the 0 to 5 V ramp,
       apart from the pulse deck. Its figure at 90 ns and its turn-on were
       compared once with MT's own current in the schematic pulse bench at
       tt_27 (test test_schematic_matches_the_pulse_bench): 0.99998 A and
       1.8065 ns in both. The stretch row turn_on_clamp reads it, and it and
       the stretch row pulse_turn_on are met at every corner, so neither is in
       the pending list. The forced 1 A holds both turn-on figures near its own
       edge: on the first-cut block, R2 raised a hundredfold moved the turn-on
       from 1.81 to 1.84 ns and the ramp's 10 mA from 3.5 to 12.3 ns; on the
       re-sized block the same patch moved the turn-on by 1 ps (test
       test_slow_gate_moves_turn_on_and_ramp_trigger, a listed miss), and MP2
       cut to one 0.42/2 um finger moved it by 7 ps and the ramp trigger by
       1.6 V (test test_weak_lower_driver_moves_turn_on_and_ramp_trigger). The
       ramp rows ramp_trigger_vddh and ramp_clamp_current are the ones that see
       a slow gate.
   * - 3.5
     - The Verilog-A model is checked only with VDD floating
     - Medium
     - The model carries the powered path and is compared on pulse_powered too
     - views/rail_clamp_2x.va, written by hutch_rail.va_model and compared
       with the transistor schematic at tt 27 C by the test file of the
       model: standby, pulse peak and plateau, esd_ramp trigger, the powered
       peak (5.57 V against 5.75 V) and the release after a 5 V hold.

5. Powered pulse
================

The first review of the block found that a 1 A pulse into a powered rail (VDD at
1.8 V, VDD_H held at 3.3 V through 100 Ohm) reached 6.3 V to 7.1 V. The rows
pulse_peak_powered and powered_release of the project's signoff configuration now
read the bench pulse_powered at every corner. The clamp lets go after the pulse at
every corner (release ratio 1.021 at most), but the peak stays at 6.43 V to 7.12 V,
a turn-on spike within the first 0.2 ns. A smaller MR, coupling capacitors and a
capacitor on mid were tried and left it at 6.01 V at best. The row stays open in the
pending list, with the attempts and the analysis in the report "Powered pulse of
rail_clamp_2x". No change of topology was made, so no design review was held for it.
The re-sized block (MP1 40 fingers, MP2 four short fingers) reached 5.94 V to 6.49 V,
still above the row.

6. Review of the 1.8 V clamp
============================

Before rail_clamp_1x was signed off, a reviewer who saw only the requirements of the
block, the plan and the locked table of the block worked failing cases through them,
with schematic runs of a stand-in block of the reviewer's own sizes. The findings and
their outcome on the block as built are listed in the following table. The block's
figures come from a whole signoff run of the block (the working copy of the commit
that adds it) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 29 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Outcome
   * - 1, 2
     - A powered hit: rc starts at 1.8 V, a balanced first stage trips only near
       3.6 V, and even a skewed one regulates VDD near rc plus its trip voltage,
       overshooting at each turn of the loop, worst at the cold corners
     - High
     - Skewed first stage sized by the tool (condition trip) and fast stages
       (conditions mp1_pullup, mn2_pulldown, mp3_pullup), judged at all nine
       corners on the extracted netlist
     - Met on the schematic (3.30 V at ss_m40 before MG, 3.31 V with it in
       the schematic run of commit 75210d6), missed on the extracted netlist,
       3.86 V to 4.23 V. Pending: rail_clamp_1x:spec:pulse_peak_vdd_powered, with
       three attempts in the report "Powered pulse of rail_clamp_1x".
   * - 3
     - After a powered hit the clamp can stay on, holding VDD low through the
       supply's 100 Ohm, because the starved chain leaves the clamp gate afloat
     - High
     - An rc-gated nfet MG from the clamp gate to VSS, and a release row
     - Seen on the extracted netlist of the hand-sized block, which held VDD at
       0.42 V 20 us after the hit at ss_m40. MG was added (a change of topology
       that this review proposed) and is sized by the tool against MP3 (condition
       gate_release). The project's row powered_release, the supply current 20 us
       after the hit over its value before, met 1.1 at every corner.
   * - 4
     - A fast power-up through a current-limited supply can lock VDD low in the
       same way
     - High
     - The same fix, and a row for a fast power-up
     - Not run on the block. MG covers the mechanism of finding 3, but no bench
       ramps VDD faster than the specified 1 ms.
   * - 5
     - A skewed first stage of short pfets leaks at ff 125 C early in the power-up
       and turns the clamp on
     - High
     - Long pfets for the devices that are off in standby
     - MP1 is 0.2 um and MP3 0.25 um long, and the tool holds n1 low early in the
       power-up (condition n1_hold). powerup_clamp_current met 10 uA at every
       corner.
   * - 6
     - Hot standby of the chain's pfets against the 1710 nA stretch row
     - Medium
     - As for finding 5
     - standby_current_hot met, 241 nA at ff_125.
   * - 7
     - Halving a wide clamp may not lift the unpowered peak past 3.6 V
     - High
     - List the fault as not caught rather than narrow the clamp
     - Caught: the halved clamp peaked at 4.54 V at ss_125 on the unpowered pulse.
   * - 8
     - The tenfold RC cut is caught by a thin margin
     - Medium
     - Report the margin
     - Not caught: 2.87 V at ss_m40 against 3.6 V (2.81 V at ss_m40 in the
       clean-clone CI run of commit 8834d18). Listed in the pending list as
       rail_clamp_1x:faults:rc_cut_tenfold, and the design is not weakened.
   * - 9
     - One inverter stage removed
     - Low
     - None
     - Caught by standby_current at tt_27.
   * - 10
     - Standby and power-up run from one ideal supply, so no terminal pair can
       exceed 1.8 V, and pulse stress on the oxides is not measured
     - Medium
     - Measure pairs during the pulses too
     - Open. The stress bench now prints the standby current beside the pairs,
       so that the mismatch row shows mismatch acting. Pulse-time oxide stress
       is not measured for either block.
   * - 11
     - Mismatch of the skewed first stage
     - Low
     - None
     - Not run on the block.
   * - 12
     - The tau window at the short-RC corner
     - Low
     - The block's own release model
     - The tool's lower bound on tau for this block comes from the powered peak
       (rc creeps up during a powered hit), not from the hold, 866 ns against
       323 ns (report "Sizing of rail_clamp_1x").
   * - 13
     - The powered bench does not fix the rail's capacitance, which moves the
       powered peak by about 0.5 V
     - Medium
     - State the rail load in the bench
     - The powered bench drives VDD through 100 Ohm with no rail capacitor, the
       unpowered bench loads VDD with 100 pF, as the 2xVDD clamp's benches do.
       The powered row is judged without a rail capacitor, the harder case.
   * - 14
     - On the extracted netlist the clamp's drains sit on pieces of VDD, so a
       turn-on bench that sums nfet terminals on VDD by name may miss them
     - Medium
     - Select the terminals on every piece of the rail
     - The clamp_current bench takes every nfet terminal on VDD or on a piece
       named VDD__, tested on a netlist with a piece of the rail (test
       test_one_rail_sum_matches_the_vss_return).

7. Review of a shorter fine run
===============================

To cut the cost of the pulse benches, the span over which each pulse bench runs
with a step of 10 ps or less was proposed to fall from the first 5 ns to the first
1 ns, with the whole pulse read after that span. A reviewer who saw only the
requirements, the plan and the proposal (with the runs of the extracted
rail_clamp_2x that it quoted) worked failing cases through it, by reasoning and with
no simulation. The findings and their outcome are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 29 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Outcome
   * - 1
     - A fixed powered block (a MiM from VDD_H to VDD, a later keeper release, a
       first stage that trips near twice rc) may peak near the end of the 2 ns
       edge, just under its limit, where the whole run reads up to 1 % low
     - High
     - Keep 5 ns on the powered bench
     - Kept. Every pulse bench keeps the fine run over the first 5 ns.
   * - 2
     - rail_clamp_1x's chain may take past 1 ns to turn the clamp on at ss -40 C,
       with less margin to 3.6 V than the 2xVDD clamp has to 5.0 V, and no run
       measured its spike against a finer reference
     - High
     - Keep 5 ns until every corner is measured against a 2 ps reference
     - Kept, as finding 1.
   * - 3
     - In the pad ring a zap reaches the clamp through Dp and the bus, and the
       peak may lie near or after the edge, with little margin on ps_pad_peak
     - High
     - Take the span from each bench, at least the edge plus 3 ns
     - Open for the ring's benches. The clamps' benches keep 5 ns.
   * - 4
     - The re-sized clamp of the ring, halved, may peak near 5.0 V at the end of
       the edge while its gate still rises
     - Medium
     - As finding 1
     - Kept, as finding 1.
   * - 5
     - The whole run overshoots the spike (4.171 V against 4.145 V at tt_27), and
       a maximum that it reads after the fine span counts
     - Low
     - Print when the whole run's maximum occurs
     - With a 5 ns span the whole run's overshoot lies inside the span and is
       not read. The bench reads the whole run only after 5 ns.
   * - 6
     - A 10 ps bound reads the spike low: 4.386 V at ss_m40 against 4.397 V with
       a 2 ps bound and 4.394 V on the forced grid
     - Low
     - A 2 ps bound over the first 0.5 ns, or a stated tolerance
     - Stated. The plan's bound is 10 ps, and the reading lies 0.3 % under the
       2 ps run, far from the 5.0 V limit (report "CI time").

8. Review of the 1.8 V clamp's trigger
======================================

rail_clamp_1x missed its powered row on the extracted netlist (4.22 V at ss_m40
against 3.6 V), with a spike at 0.19 ns that the chain could not reach in time. Four
candidates were put to a reviewer who saw only the block's table, the plan, the
schematic, the loss table of the report "Powered pulse of rail_clamp_1x" and runs of
the extracted netlist with ideal elements added to it. C1 is MC, an inverted pfet
from VDD to the clamp gate that couples VDD's edge onto the gate. C2 is MF, a weak
pfet from VDD to n1 gated by n2, which latches the chain once it fires. C3 is a MiM
of about 35 pF from VDD to VSS. C4 is a layout change that lowers the resistance of
rc, n1, n2 and the VDD bus. The reviewer worked failing cases through them by hand
and with schematic runs of the reviewer's own, and the findings and their outcome
are listed in the following table. The block's figures come from a signoff run of
the spec group on the working copy of the commit that makes MN3 and MG long (after
finding 5), on the extracted netlist, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 29 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Outcome
   * - 1
     - C1 alone peaks near 3.50 V at ss_m40 with an ideal 4 pF at one point of
       the gate, and the drawn device adds its wiring and channel resistance
     - High
     - Combine C1 with C4, and confirm on the extracted netlist
     - MC was drawn at the tool's size (149 fingers of 5/1 um, about 6 pF by
       its oxide) with the chain re-sized around it. The powered peak is 3.12 V
       to 3.23 V over the nine corners, 3.23 V at ss_m40 (3.17 V to 3.31 V with
       MC alone, in the run of commit d754c41). C4 was not drawn.
   * - 2
     - The sizing rule treats the gate as floating, while MN3 and MG pull it
       down during a powered hit, and it leaves out MN's gate-drain overlap
     - Medium
     - Put the pull-down into the rule, or size MC from the extracted bench
     - Kept as written. The spike current was rounded up from about 0.06 A
       to 0.1 A, and the extracted runs above are the check.
   * - 3
     - Early in the 1 ms power-up MC's displacement current lifts the gate
       while nothing holds it, at ff_125 and ff_m40
     - Low
     - Run the fastest allowed slew as well
     - 2.99 uA at ff_125 and 0.074 uA at ff_m40 (rtemp), against 10 uA. With
       MC alone and the short MN3 the figure was 0.335 uA at ff_125, so most of
       the rise comes from the long MN3 of finding 5. The table of rail_clamp_1x
       names only the 1 ms ramp, so no faster slew was added.
   * - 4
     - MC couples fast disturbances of a powered VDD onto the gate
     - Low
     - None
     - No change.
   * - 5
     - MC slows the release, and the chain still oscillates during a powered
       pulse, so the in-pulse ripple may set the peak
     - Medium
     - Report the peak after 5 ns apart from the spike
     - With MC alone the chain still rang at 27 C and -40 C, because MN3 and MG
       drained the gate within about 2 ns while rc held the chain near its trip
       point. MN3 and MG are now long (1.2/10 um), held by the sizing condition
       gate_sag, and VDD settles through the pulse. The hold is 1823 ns (ss_27)
       to 3851 ns (ff_125), and the release ratio at most 1.0103 (ff_27).
   * - 6
     - On the pulse's falling edge MC pulls the gate below VSS
     - Low
     - Print the worst pair over the pulse
     - The reviewer's runs put the gate at most 69 mV under VSS. The stress row
       covers standby and power-up only, and read 1.80 V.
   * - 7
     - Area and standby
     - Low
     - None
     - Area 19336 um2 against 30000 um2, standby 1.37 nA at tt_27.
   * - 8
     - With rc cut tenfold the hold falls to 152 ns to 174 ns in the reviewer's
       schematic runs, close to 200 ns, and nothing plants the loss of MC
     - Medium
     - Rerun rc_cut_tenfold on the extracted netlist, and add a fault that
       removes MC, caught by the powered row
     - The fault coupling_removed was added and is caught by
       pulse_peak_vdd_powered (4.20 V to 4.31 V at the corners run). With the
       long MN3 and MG of finding 5 the hold no longer catches rc_cut_tenfold
       (590 ns to 804 ns), which stays in as a listed miss. The same patch is
       caught by the powered row as the fault rc_cut_tenfold_powered.
   * - 9, 10, 11
     - C2 does not move the spike (MF turns on only after the chain has
       tripped). No MF both latches at ss_m40 and stays off at ff_125 in the
       power-up, strong ones never let go in the hold bench, and with rc cut
       tenfold the hold becomes 290 ns to 308 ns, so that fault escapes
     - High
     - Drop C2
     - Dropped.
   * - 12, 13, 14
     - C3 gains about 15 mV a pF, needs 45 pF to 60 pF for 3.6 V, and 35 pF
       alone takes the block past 30000 um2
     - High
     - Drop C3
     - Dropped.
   * - 15, 16
     - C4 alone reaches about 3.85 V to 3.95 V, since even every net's
       resistance shorted gives 3.52 V
     - High
     - Not a fix on its own
     - Not drawn. The loss table stays in the report for the ring's layout.
   * - 17
     - C1 with C4, about 3.35 V to 3.45 V by hand
     - Medium
     - Draw and extract it
     - C1 alone, at the tool's larger size and with long MN3 and MG, met the
       row with 0.37 V to spare.
