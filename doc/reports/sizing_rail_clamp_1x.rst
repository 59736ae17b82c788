==========================
Sizing of rail_clamp_1x
==========================

1. Tool
=======

rail_clamp_1x is sized by the same tool as rail_clamp_2x. The block's entry in
hutch_rail/target.py names its topology, chain, and the tool runs the shared steps
(clamp width, RC network, RC window, standby current and RC area) with the chain's own
steps between them. The chain's requirements, margins and assumptions are in
targets/rail_clamp_1x.toml, and the tool writes every device size into
targets/rail_clamp_1x.sizes.toml. The device table gained nfet 4/0.18 um and pfet
5/0.2 um for MN and MP1. The figures below were printed by the following commands.

.. code-block:: console

   python3 -m hutch_rail.devices
   python3 -m hutch_rail size targets/rail_clamp_1x.toml --report

The chain's equations are listed in the following table. VDD_s is VDD while the chain
switches in a powered hit, 1.8 V plus the trip voltage of 1.2 V, and the stage time is
the pull-up share of 0.01 times the 15 ns turn-on limit, 150 ps.

==============  ===============================================================
Condition       Equation
==============  ===============================================================
plateau         MN's channel at 1 A with its gate on VDD, at ss_125, plus 1 A
                through the contacts of two sides and the buses
gate_coupling   A rise of VDD from 1.8 V to 3.6 V less 0.5 V, times MC / (MC +
                MN's gate), reaches the gate voltage at which MN carries the
                spike current of 0.1 A with 3.1 V on its drain, at the worst
                corner
mp3_pullup      MP3 at abs(vgs) = VDD_s charges MN's gate and MC by VDD_s / 2
                within the stage time, at the weakest corner
keeper          MN3 at vgs = 1.8 V and 50 mV across it sinks 10 times MP3's
                off-state current, at the worst corner
gate_sag        MN's gate and MC, at VDD_s, take MN3 (vgs = VDD_s) and MG (vgs
                = 1.8 V) longer than twice the 100 ns pulse to drain
mn2_pulldown    MN2 discharges n2 (the gates of MP3 and MN3) by VDD_s / 2 within
                the stage time
n2_keeper       MP2 holds n2 against 10 times MN2's off-state current
trip            MP1 at abs(vgs) = 1.2 V carries 1.6 times MN1 at vgs = 1.8 V,
                n1 at VDD_s / 2, at the weakest corner
mp1_pullup      MP1 less MN1 at the trip point charges n1 within the stage time
n1_hold         At the VDD where MN with its gate on VDD would draw 10 uA / 2,
                MN1 sinks 1.2 times MP1's off-state current
powered_peak    1.8 V + Vt x (1 + 100 ns / tau) stays under 3.6 V less 0.5 V at
                every corner, Vt being the first stage's trip point there
==============  ===============================================================

The trip and the hold pull MP1's width in opposite directions. With MP1 at 0.2 um the
trip needs the most at ss_m40, where abs(Vtp) is near 1 V, and the hold allows the
least at ff_125, where MP1 leaks most, so MP1 may take 78.4 to 92.3 fingers per finger
of MN1. The powered peak adds a lower bound on tau to the hold. In a powered hit the
chain fires whenever VDD exceeds rc by the trip point, pulls VDD down and fires again,
while R1 charges rc over the pulse, so a short tau raises the later peaks.

2. Sizes
========

The block is built from the sizes in the following table, with no override.
Transistors are fingers x w/l and resistors segments x w/l, in um. The block before
the gate coupling is listed beside them, and the hand-picked sizes are the ones the
block was built from before this sizing.

======  ===============  ===============  ===============
Device  Computed         Before MC        Hand-picked
======  ===============  ===============  ===============
MN      397 x 4/0.18     397 x 4/0.18     400 x 4/0.18
MP1     79 x 5/0.2       157 x 5/0.2      240 x 5/0.2
MN1     1 x 5/0.15       2 x 5/0.15       3 x 5/0.15
MP2     1 x 5/0.15       1 x 5/0.15       8 x 5/0.15
MN2     3 x 5/0.15       9 x 5/0.15       40 x 5/0.15
MP3     73 x 5/0.25      82 x 5/0.25      80 x 5/0.25
MN3     1 x 1.2/10       1 x 5/0.15       1 x 5/0.15
MG      1 x 1.2/10       1 x 2/0.15       none
MC      149 x 5/1        none             none
R1      2 x 0.35/10      1 x 0.35/10      1 x 0.35/8
C1      71.11 x 71.11    93.44 x 93.44    100 x 100
======  ===============  ===============  ===============

Before MC the chain alone had to turn the clamp on in a powered hit, and its pull-up
share was 0.0025, chosen on schematic runs of trial targets (with a share of 0.01
the powered peak reached 4.48 V at ss_27, because n2 and the clamp gate followed VDD
too slowly). On the extracted netlist that chain still peaked at 4.23 V (report
"Powered pulse of rail_clamp_1x"). MC now couples VDD's edge onto the gate, and the
chain only has to take over while MN3 drains the coupled charge, so the share is
0.01 and every stage, MP1's gate load and C1 shrink. MN3 and MG are long, because
in a powered hit rc stays near 1.8 V and the chain near its trip point, so both pull
the clamp gate down while the pulse holds VDD up. At 5/0.15 um and 2/0.15 um they
drained the gate within about 2 ns, the chain fired again, and VDD rang with a
period near 1.8 ns for the whole pulse at 27 C and -40 C. At 1.2/10 um the gate sags
slowly enough that the chain settles, and the condition gate_sag holds them there.

3. Conditions
=============

Each condition of the equations, the corner at which it binds and its margin are
listed in the following table.

============  ========  ======================================================  ========
Condition     Corner    Figures                                                 Margin
============  ========  ======================================================  ========
plateau       ss_125    channel 2.53 V + 1 A x (0.169 + 0.3) Ohm = 3.00 V       1.001
                        against 3.6 V less 0.6 V
gate_coupling ss_m40    1.3 V x 6.08 pF / (6.08 + 2.38) pF = 0.934 V against    1.001
                        0.933 V for 100 mA
mp3_pullup    ss_125    MP3 85.1 mA against 8.46 pF x 1.5 V / 150 ps            1.006
keeper        ff_125    MN3 1.1 uA against 10 x 2.46 nA                         44.7
gate_release  ss_m40    MP3 25.4 mA against 10 x MG 20.3 uA                     125
gate_sag      ff_m40    8.46 pF x 3 V / 95.1 uA = 267 ns against 200 ns          1.34
mn2_pulldown  ff_125    MN2 11.8 mA against 845 fF x 1.5 V / 150 ps             1.40
n2_keeper     ff_125    MP2 79.5 uA against 10 x 5.42 nA                        1466
trip          ss_m40    MP1 3.91 mA against 1.6 x MN1 2.42 mA                   1.008
mp1_pullup    ss_m40    1.48 mA against 24.9 fF x 1.5 V / 150 ps                5.97
n1_hold       ff_125    at 0.27 V, MN1 17.5 nA against 1.2 x MP1 12.5 nA        1.17
rc_load       ss_m40    9.01 pF against 12 x 0.751 pF of gates on rc            1.00
hold          ss_125    on-time 1.23 x 896 ns = 1.1 us against 240 ns           4.60
powerup       ff_125    lag 2.65 mV, MP1 59.2 nA against 10 uA / 2              84
powerup       ff_m40    lag 4.08 mV, MP1 158 pA against 10 uA / 2               3.2e4
standby       tt_27     1.38 nA against 50 nA                                   36.3
standby       ff_125    167 nA against 1710 nA / 1.5                            6.84
powered_peak  ss_m40    1.8 V + 1.15 V x (1 + 100 ns / 1.31 us) = 3.04 V        1.021
                        against 3.6 V less 0.5 V
rc_area       layout    5064 um2 against 0.7 x 15000 um2                        2.07
============  ========  ======================================================  ========

The powered bound sets tau, and R1 is two 10 um segments.

4. Predictions against the schematic
====================================

The tool's predictions were compared with schematic runs of the same sizes, rendered
from the sizes file, by tests/test_predictions.py. The figures are listed in the
following table.

==========================  =========  ==========  ==========
Figure                      Predicted  ngspice     Tolerance
==========================  =========  ==========  ==========
Standby current, tt_27      1.594 nA   1.594 nA    1.5 times
Standby current, ff_125     233.4 nA   233.4 nA    1.5 times
MN's channel at 1 A,        2.528 V    2.530 V     10 %
ss_125, near 90 ns
tau, tt_27                  1280 ns    1286 ns     10 %
==========================  =========  ==========  ==========

The standby figures agree this closely because each device off in standby sees the
whole rail, a point of the device table. The clamp voltage is compared on the channel
alone, since the schematic has no contacts or buses.

MG, the gate release that the design review of the block proposed (design review,
section 6, finding 3), was added after the runs above. It is one 2/0.15 um nfet from
the clamp gate to VSS, gated by rc, and its condition gate_release asks MP3 to carry
ten times MG's current at the start of a powered hit. Its gate on rc enters the
gate-load rule, which moved C1 from 93.35 um to 93.44 um. The schematic figures of the
report "Schematic of rail_clamp_1x" were run without MG.

The table above was run on the sizes before MC. The gate coupling's own figure, the
powered spike, is not predicted as a voltage. Its condition is judged on the
extracted block's powered bench (report "Powered pulse of rail_clamp_1x", section 4),
and the predictions test runs the present sizes.
