==========================
Schematic of rail_clamp_1x
==========================

1. Design
=========

rail_clamp_1x is an RC-triggered clamp between VDD (1.8 V) and VSS. R1 (res_xhigh_po
over the substrate) runs from VDD to rc, and C1 (cap_mim_m3_1) from rc to VSS. Three
inverters of nfet_01v8 and pfet_01v8 take rc at the first input, and the last output
drives the gate of the clamp nfet MN, whose drain is VDD and whose source and bulk are
VSS. In standby rc sits at VDD, so the clamp gate is low. On a fast edge rc lags VDD,
the first pfet turns on, and the gate rises for about tau.

The sizes in targets/rail_clamp_1x.sizes.toml are written by the sizing tool from
targets/rail_clamp_1x.toml, as the report "Sizing of rail_clamp_1x" describes. They are
listed in the following table. Transistors are given per finger, so the total width is
w times fingers.

======  ============  =========================  ==============================
Name    Kit device    Size                       Role
======  ============  =========================  ==============================
MN      nfet_01v8     397 x 4 um / 0.18 um       Clamp, 1588 um
MP1     pfet_01v8     157 x 5 um / 0.2 um        First stage, pull-up
MN1     nfet_01v8     2 x 5 um / 0.15 um         First stage, pull-down
MP2     pfet_01v8     1 x 5 um / 0.15 um         Second stage, pull-up
MN2     nfet_01v8     9 x 5 um / 0.15 um         Second stage, pull-down
MP3     pfet_01v8     82 x 5 um / 0.25 um        Third stage, drives the gate
MN3     nfet_01v8     1 x 5 um / 0.15 um         Third stage, holds the gate
R1      res_xhigh_po  1 x 0.35 um / 10 um        RC resistor
C1      cap_mim_m3_1  93.35 x 93.35 um           RC capacitor
======  ============  =========================  ==============================

The lengths follow each device's state in standby. MP1, MP3, MN2 and MN are off, so
their leakage counts. A 0.15 um pfet leaks about 90 nA per um at ff, 125 C, so MP1 is
0.2 um and MP3 0.25 um long. MN1, MP2 and MN3 are on in standby and take 0.15 um for
drive at low VDD.

2. First stage
==============

With VDD held, rc rests at 1.8 V, so a balanced first inverter would switch only as VDD
nears 3.6 V. MP1 is therefore about 78 times wider than MN1, so that it overcomes MN1
once VDD exceeds rc by a little more than MP1's threshold, 1.15 V at ss_m40 by the
tool's device table. MN1 cannot be made weaker, because at about 0.27 V of VDD during
power-up at ff, 125 C it must still hold the first output low against MP1's off-state
current, or the chain turns the clamp on.

3. Benches and runs
===================

The benches are in templates/benches/rail_clamp_1x/. The pulse bench drives 1 A for
100 ns with 2 ns edges into VDD with no supply, with 1 GOhm and 100 pF from VDD to
ground as in the 2xVDD clamp's pulse bench. The return through VSS is measured apart
from the rail capacitance, so t90_ns shows the clamp taking over from it. The
pulse_powered bench holds VDD at 1.8 V through 100 Ohm, and prints the lowest VDD after
the pulse and the ratio of the supply current 20 us after the pulse to the current
before it. The powerup bench ramps VDD from 0 V to 1.8 V in 1 ms and takes the whole
supply current, so C1's charging current counts against the clamp.

Every bench and the stress measure were run at the nine corners of
signoff/rail_clamp_1x.limits.toml by the following command, on two workers. It also
reruns the pulse benches at ss_125 and the power-up at ff_m40 with each res_xhigh_po
body scaled by the temperature factor that ngspice drops.

.. code-block:: console

   python3 -m hutch_rail.schematic targets/rail_clamp_1x.toml --workers 2

4. Results
==========

The figures of the schematic are listed in the following table. Both peaks are taken
from t = 0. The release ratio is the powered bench's current 20 us after the pulse over
its current before it.

=======  =========  =========  =======  =======  =========  ========  =======
Corner   Peak,      Peak,      Release  Standby  Power-up   t90       Stress
         unpowered  powered    ratio             peak
=======  =========  =========  =======  =======  =========  ========  =======
tt_27    2.21 V     3.15 V     1.001    1.6 nA   0.036 uA   1.93 ns   1.80 V
tt_m40   2.06 V     3.24 V     1.008    1.2 nA   0.038 uA   1.91 ns   1.80 V
tt_125   2.47 V     3.04 V     1.000    103 nA   1.24 uA    1.96 ns   1.80 V
ss_m40   2.13 V     3.30 V     1.001    1.2 nA   0.036 uA   1.92 ns   1.80 V
ss_27    2.28 V     3.22 V     1.005    1.4 nA   0.033 uA   1.93 ns   1.80 V
ss_125   2.53 V     3.12 V     1.000    60 nA    0.71 uA    1.96 ns   1.80 V
ff_m40   1.97 V     3.19 V     1.037    1.2 nA   0.041 uA   1.91 ns   1.80 V
ff_27    2.13 V     3.07 V     1.012    2.1 nA   0.040 uA   1.92 ns   1.80 V
ff_125   2.39 V     2.96 V     1.000    233 nA   2.50 uA    1.95 ns   1.80 V
=======  =========  =========  =======  =======  =========  ========  =======

Every binding row and both stretch rows are met on the schematic. The highest figures
against their limits are listed in the following table.

======================  ========  ==========  ========
Row                     Limit     Worst       Corner
======================  ========  ==========  ========
standby_current         150 nA    1.6 nA      tt_27
pulse_peak_vdd          3.6 V     2.53 V      ss_125
pulse_peak_vdd_powered  3.6 V     3.30 V      ss_m40
powerup_clamp_current   10 uA     2.50 uA     ff_125
device_stress           1.98 V    1.80 V      every corner
standby_current_hot     1710 nA   233 nA      ff_125
pulse_turn_on           15 ns     1.96 ns     ss_125
======================  ========  ==========  ========

The rows device_stress_mismatch and clamp_area were not run, because the command draws
no mismatch samples and no layout exists yet. The stress figure is the rail itself,
across MN's drain and source in standby and across MN1's gate and source in standby
or at the end of the power-up.

Unpowered, the gate follows VDD at once, so the peak is the plateau. Powered, the
highest peak at ss_m40 is the first spike, 0.11 ns into the pulse, while n1 is still
rising. After it the chain fires and lets go again for the rest of the pulse, and VDD
swings between about 2.1 V and 3.1 V at ss_m40.

5. RC constant
==============

R1 and C1 by hand, from the kit's cards with the temperature coefficients, are listed
in the following table for the short-RC and long-RC corners and the typical one.

=======  =========  =========  ========
Corner   R1         C1         Tau
=======  =========  =========  ========
tt_27    73.2 kOhm  17.48 pF   1280 ns
ss_125   49.7 kOhm  15.53 pF   772 ns
ff_m40   99.9 kOhm  19.53 pF   1951 ns
=======  =========  =========  ========

At ss_125 tau is 3.2 times the 240 ns that a hold of twice the pulse with a margin of
1.2 needs, because the tool takes the longer bound of the powered peak. With the bodies
scaled, the unpowered peak at ss_125 stayed at 2.53 V, the powered peak at 3.12 V, and
the power-up peak at ff_m40 at 0.041 uA.

6. Open points
==============

The powered peak leaves 0.30 V under the 3.6 V row at ss_m40 for the layout. The spike
comes at a few tens of milliamperes, so the contacts and buses add little to it, but
the unpowered plateau takes their full drop at 1 A. During the sizing trials, a trial
with MP1 at 149 fingers, C1 at 83.04 um and R1 at 3.5 um gave a powered run at ss_27
whose supply current 20 us after the pulse was millions of times its standby value, so
the release must be watched whenever tau is shortened.

These runs predate MG, the rc-gated release nfet on the clamp gate, and C1 at 93.44 um.
The same command on commit 75210d6, with MG and C1 at 93.44 um, on four workers, gave
a powered peak of 3.31 V at ss_m40, an unpowered peak of 2.53 V at ss_125, a power-up
peak of 1.88 uA at ff_125 and a standby current of 1.59 nA at tt_27; the tables above
were not rewritten from it. The block as built is judged by its signoff run on the
extracted netlist, and the
report "Powered pulse of rail_clamp_1x" gives its powered figures with MG.
