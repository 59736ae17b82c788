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

2. Attempts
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

3. Status
=========

The row is unmet and stays in the pending list with attempt 2's figures, 4.23 V at
ss_m40. A lower trip voltage needs a lower pfet threshold in the first stage, which
the ff 125 C standby and power-up rows forbid at 0.15 um, and a faster loop needs
larger stages, which the MiM side forbids. A topology that holds the clamp on once
triggered, independent of rc, is outside the plan and would need its own review.
