==============================
Powered pulse of rail_clamp_1x
==============================

1. The miss
===========

A 1 A, 100 ns pulse into VDD while VDD is held at 1.8 V through 100 Ohm must not
lift VDD past 3.6 V (row pulse_peak_vdd_powered). On the schematic the block built
from the sizing tool's sizes met it at every corner, 3.30 V at worst (ss_m40), and
3.31 V at ss_m40 with MG in the schematic run of commit 75210d6. On the
extracted netlist it does not: VDD peaks at 3.86 V to 4.23 V over the nine corners.
The unpowered pulse stays between 2.2 V and 2.7 V on the same netlist.

rc sits at 1.8 V when a powered hit starts, so the first inverter switches only once
VDD has risen about its trip voltage above rc. The clamp then pulls VDD down towards
rc plus the trip voltage, the first stage sees its input near its trip point, and the
chain regulates VDD there for the whole pulse, with overshoot at each turn of the
loop. The extracted wiring adds capacitance on n1, n2 and the clamp gate, so the loop
is slower and the overshoot larger than on the schematic. The review of the block
(design review, section 6, findings 1 and 2) traced the same loop on its own
schematic.

2. Where the layout's share goes
================================

To find where the extracted netlist's 0.9 V over the schematic goes, its parasitics
were taken out one group at a time and the first 5 ns of the powered bench were run
again at ss_m40, with a step of 10 ps at most. A group's resistors were shorted by
setting every resistor inside its nets to 1 mOhm, and its wiring capacitance was
removed by leaving out every capacitor with an end on its nets.

The spikes are listed in the following table. The netlist is the one that signoff
extracted in the clean-clone CI run of commit 0f3bd40, and the schematic row is that
commit's cells/rail_clamp_1x.spice. The table was made by 'python3 -m hutch_rail.study
loss_1x' with HUTCH_RAIL_NETLIST and HUTCH_RAIL_SCHEMATIC naming those two files.

=============================================  =======
Variant                                        Spike
=============================================  =======
as extracted                                   4.221 V
resistors of VDD shorted                       4.008 V
resistors of VSS shorted                       4.164 V
resistors of gate shorted                      4.223 V
resistors of n1 and n2 shorted                 4.048 V
resistors of rc shorted                        4.021 V
resistors of every net shorted                 3.524 V
wiring capacitance on n1, n2 and gate removed  4.121 V
schematic                                      3.303 V
=============================================  =======

The resistance of VDD, of rc and of n1 and n2 each cost about 0.2 V, the gate's costs
none, and the resistance of every net together costs 0.7 V. Most of the loss is
therefore resistance between the port and the block's capacitance and between C1 and
MP1's gates. The 0.22 V left between the netlist with every resistance shorted and
the schematic lies in what the table does not take out, the wiring capacitance on VDD
and rc and the split of each device into its fingers.

3. Attempts
===========

Three versions of the block were extracted and run on the committed powered bench at
the nine corners, each with hutch_rail.sim on the netlist that 'signoff extract'
wrote. The peaks are listed in the following table.

======  ============  ============  ============
Corner  Attempt 1     Attempt 2     Attempt 3
======  ============  ============  ============
tt_27   3.85 V        4.08 V        3.88 V
tt_m40  3.95 V        4.15 V        3.99 V
tt_125  3.69 V        3.96 V        3.72 V
ss_m40  4.04 V        4.23 V        4.08 V
ss_27   3.93 V        4.16 V        3.97 V
ss_125  3.78 V        4.04 V        3.81 V
ff_m40  3.84 V        4.01 V        3.87 V
ff_27   3.73 V        3.96 V        3.76 V
ff_125  3.58 V        3.86 V        not run
======  ============  ============  ============

Attempt 1 is the first schematic's hand-picked sizes (MP1 240, MN1 3, MP2 8, MN2 40
and MP3 80 fingers), run whole by signoff on a working copy. Its ff_27 and ff_125 rows
come from the same run's logs. After the pulse the clamp stayed on at ss_m40 and held
VDD at 0.42 V through the 100 Ohm (release ratio 1.0e7), because the starved chain
left the clamp gate near 0.85 V once rc stood above the collapsed VDD.

Attempt 2 is the sizing tool's sizes (MP1 157, MN1 2, MP2 1, MN2 9 and MP3 82 fingers)
with the gate release MG added, one 2/0.15 um nfet from the clamp gate to VSS, gated
by rc. MG is on while rc is high, so a clamp left on after a powered hit lets go once
VDD has fallen below rc. The release ratio was at most 1.0006 at every corner. This is
the block as built.

Attempt 3 keeps attempt 2 and gives the chain attempt 1's fingers. It lowered the peak
by 0.15 V to 0.35 V, still above 3.6 V at every corner run (ff_125 was not run). It also breaks the tool's gate-load rule on rc with
C1 left at 93.35 um, and giving the tool a shorter stage time to reach these fingers
(0.001 of the turn-on limit in place of 0.0025) asked for a 291 um C1, past the MiM's
100 um side.

4. Gate coupling
================

The trigger was then reviewed (design review, section 8), and the block now couples
VDD's edge onto the clamp gate through MC, a pfet_01v8 whose source, drain and body
sit on VDD in the chain's n-well and whose gate is the clamp gate. In standby the
gate is at 0 V, so MC is inverted and gives its full oxide capacitance. A powered
hit lifts the gate by MC / (MC + MN's gate) of VDD's rise before the chain has
switched, and MN conducts from the first fraction of a nanosecond. The sizing tool
sizes MC so that a rise of VDD to the powered limit less its margin (3.1 V) puts on
MN's gate the voltage at which MN carries 0.1 A at every corner. With MC taking the
spike, each stage of the chain gets 0.01 of the turn-on limit in place of 0.0025, so
the chain and C1 shrink (MP1 from 157 to 79 fingers, MP3 from 82 to 73, C1 from
93.44 um to 71.11 um a side, R1 from one to two segments).

MC alone met the row, 3.17 V to 3.31 V over the nine corners in a signoff run of the
spec group on the working copy of commit d754c41, but the chain still rang through
the pulse at 27 C and -40 C. rc stays near 1.8 V during a powered hit, so the chain
sits near its trip point, and MN3 (n2 at VDD) and MG (rc at 1.8 V) drained the clamp
gate within about 2 ns. The chain then fired again, and VDD swung between 2.4 V and
3.1 V with a period near 1.9 ns (tt_27). MN3 and MG are now one finger of 1.2/10 um
each, held by the sizing condition gate_sag to drain MN's gate and MC no faster than
twice the pulse, and VDD settles near 2.9 V for the rest of the pulse. The powered
bench's whole run took 6000 to 7000 Newton iterations at the cold corners with the
short pull-downs and 950 to 2300 with the long ones.

The peaks of the extracted block are listed in the following table, beside attempt
2, the block before MC. The last column comes from a signoff run of the spec group on
the working copy of the commit that makes MN3 and MG long.

======  ============  ============  ==================
Corner  Attempt 2     MC            MC, long MN3 and MG
======  ============  ============  ==================
tt_27   4.08 V        3.26 V        3.19 V
tt_m40  4.15 V        3.29 V        3.22 V
tt_125  3.96 V        3.22 V        3.16 V
ss_m40  4.23 V        3.31 V        3.23 V
ss_27   4.16 V        3.27 V        3.20 V
ss_125  4.04 V        3.23 V        3.18 V
ff_m40  4.01 V        3.25 V        3.18 V
ff_27   3.96 V        3.21 V        3.15 V
ff_125  3.86 V        3.17 V        3.12 V
======  ============  ============  ==================

The release ratio is at most 1.0103 (ff_27), against 1.1. The slower pull-downs
lengthen the hold to 1823 ns (ss_27) to 3851 ns (ff_125) and raise the power-up
current at ff_125 from 0.33 uA to 2.99 uA, because early in the ramp the long MN3
holds the gate less firmly against MC and MP3. Both stay inside their rows.

5. Status
=========

The row is met at every corner on the extracted netlist, with 0.37 V to spare at
ss_m40, and its pending row is removed. The planted fault coupling_removed takes MC
out of the schematic and the layout, and the row must catch it.
