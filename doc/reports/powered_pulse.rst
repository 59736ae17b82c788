===============================
Powered pulse of rail_clamp_2x
===============================

1. Bench
========

The pulse_powered bench holds VDD at 1.8 V from an ideal source and VDD_H at 3.3 V
through 100 Ohm, solves the operating point, and then drives the 1 A, 100 ns pulse
with 2 ns edges into VDD_H. The peak of VDD_H is taken from t = 0 with a step of
10 ps over the first 5 ns and 0.5 ns up to the end of the pulse. The current from the
3.3 V supply, averaged from 20 us to 21 us after the pulse, is divided by its value at
the operating point. The rows pulse_peak_powered (at most 5.0 V) and powered_release
(at most 1.1) read the two figures at every corner.

2. Results
==========

The figures of the block on the extracted netlist are listed in the following table.
The column "first cut" is the block before MP1 was lengthened (main at "Studies read
devices and worst pairs through the stress measure"), run through the same bench with
the project's runner, one ngspice run a corner. The other columns are from the full
signoff run of the block as committed.

========  =============  ==============  ================
Corner    Peak, first    Peak            Release ratio
          cut
========  =============  ==============  ================
tt_27     6.78 V         6.87 V          1.012
tt_m40    6.90 V         6.96 V          1.021
tt_125    6.63 V         6.73 V          1.001
ss_m40    7.08 V         7.12 V          1.018
ss_27     7.00 V         7.06 V          1.016
ss_125    6.88 V         6.96 V          1.000
ff_m40    6.64 V         6.74 V          1.020
ff_27     6.53 V         6.66 V          1.009
ff_125    6.30 V         6.43 V          1.001
========  =============  ==============  ================

The clamp lets go after a powered hit at every corner. pulse_peak_powered is missed by
1.4 to 2.1 V and stays open in the pending list.

3. What sets the peak
=====================

The peak is a turn-on spike between 0.14 ns and 0.18 ns, while the pulse current is
still below 90 mA. Up to then the pulse has put 5 to 8 pC into VDD_H, most of it into
the rail's own capacitance, because the lower clamp gate has not yet risen. With VDD
up, the detector starts from a worse place than with VDD floating.

- rc rests at 3.3 V, so MP1 turns on only once VDD_H has risen by its threshold.
- MR, gated by rc at 3.3 V against VDD at 1.8 V, is fully on and holds top near VDD.
- The keeper's gate (bias) sits at VDD, and MP2 passes current only once top is above
  VDD by a threshold. MP2's gate capacitance also lifts bias with top during the first
  nanosecond, which holds MP2 off.

Unpowered, every node starts at 0 V, so the same spike rises from 0 V and reaches
4.85 V at worst (pulse_peak_vddh). Powered, it rises from 3.3 V, and only 1.7 V of
headroom is left.

After the spike VDD_H settles where MP1 just carries top's load, about a threshold
above rc. At 90 ns VDD_H is 5.10 V at tt_27 and 5.31 V at ss_m40 (study below), so the
plateau misses the row too, because MR fights MP1.

4. Attempts
===========

Three changes were tried on copies of the extracted netlist by the following command,
which writes the edited netlists into build/study/ and prints the table below. Each
edit is made on the netlist itself, so no layout was drawn for them. The small MR
replaces MR's four fingers by one 2/1 um finger. The capacitors land on one piece of
each net. The netlist is the one that signoff extract writes into build/extracted/. At
ss_m40 it reads 7.08 V for the block, where the full signoff run read 7.12 V from its
own extraction.

.. code-block:: console

   python3 -m hutch_rail.study powered

The results are listed in the following table.

============  ================================================  =========  =========  =========  =========
Attempt       Change                                            Peak       At 90 ns   Peak       At 90 ns
                                                                ss_m40     ss_m40     tt_27      tt_27
============  ================================================  =========  =========  =========  =========
block         none                                              7.08 V     5.31 V     6.87 V     5.10 V
mr_small      MR of 2/1 um                                      6.61 V     4.68 V     6.40 V     4.47 V
mim_30        mr_small, and MiMs of 30 x 30 um from VDD_H to    6.38 V     4.68 V     6.185 V    4.47 V
              top and from top to the lower gate
mim_50        the same with MiMs of 50 x 50 um                  6.37 V     4.68 V     6.175 V    4.47 V
mos_mid       mr_small, and an nfet capacitor of 600 um2 of     6.01 V     4.68 V     5.86 V     4.47 V
              gate (about 5 pF) from mid to VSS
============  ================================================  =========  =========  =========  =========

The small MR brings the plateau under the limit at both corners, and cuts the spike by
0.5 V. It was also run through the whole signoff, together with RT cut to about
75 kOhm, on a working tree that was not committed. The powered peak was then 5.95 V
to 6.60 V over the nine corners, and the planted RC capacitance cut was no longer
caught by pulse_peak_vddh: 4.91 V at ss_125 against 5.0 V, where the block gives
5.28 V. Both catches come from the turn-on spike, as the review of the mid bleed
resistor in the design review found, and not from the release after tau, which no
bench measures yet. The block keeps the full-size MR for now, because the powered row
is missed with either size, and a smaller MR moves the release with VDD floating,
which must be measured before the size is changed.

The coupling capacitors cut the spike by another 0.2 V only. The capacitor on mid
lets MT carry the first charge into it before MB turns on, and did best, still 1.0 V
over the limit at ss_m40.

5. Analysis
===========

The lower clamp gate is about 2 pF by hand (1200 um of 0.15 um gate and its overlaps),
and must reach about 1 V within 0.1 ns to carry the rising current. With 1.7 V of
headroom, that charge can only come through capacitive coupling from VDD_H, and 3.3 V
across one capacitor would break the 1.98 V stress row. Two capacitors in series
through top, with top's own 2 pF of gate load, need about 13 pF each for 1 V at the
lower gate from a 1.5 V rise, by hand. At the MiM's 2 fF/um2 that is about 13000 um2
for the pair, and as thin-oxide capacitors about 3000 um2 of gate before wiring,
against 1600 um2 left under the project's 12000 um2 area goal. An active driver would
need tens of milliamperes within 0.1 ns from a gate drive of under 1 V.

The row is therefore out of reach with this topology within the area goal. It stays
open in the pending list with its best figure, 7.12 V at ss_m40 on the block (6.01 V
in the best attempt). Each attempt has a short record of its own, "Powered pulse,
attempt 1" to "attempt 3", which the row's out_of_reach entry names.
