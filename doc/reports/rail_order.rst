=====================
Rail order at tt 27 C
=====================

1. Runs
=======

The power-up bench was copied twice with one rail held at 0 V while the other ramps
over 1 ms and then holds for 0.2 ms. In the first order VDD_H ramps to 3.3 V with VDD
at 0 V, and in the second VDD ramps to 1.8 V with VDD_H at 0 V. Both were run on the
schematic at corner tt_27, with every inner node of the cell probed, so that each
terminal pair of each kit device could be taken from the node waves. No other corner,
no power-down and no extracted netlist was run.

The figures below were printed by the following command, which writes the bench
copies and their waves into build/study/.

.. code-block:: console

   python3 -m hutch_rail.study rail_order

2. VDD_H first
==============

The worst terminal pairs with VDD at 0 V and VDD_H at 3.3 V are listed in the
following table. Every device of the cell is listed.

=========  ===========================  ========  ==============
Device     Worst pair                   Voltage   Above 1.98 V
=========  ===========================  ========  ==============
MR         gate-source (rc to VDD)      3.30 V    yes
MT         drain-gate (VDD_H to top)    3.30 V    yes
MP1        drain-source (top to VDD_H)  3.30 V    yes
R1_1..4    body to well (VDD)           3.30 V    yes
C1, C2     top plate to bottom plate    1.65 V    no
MS1..4     each                         0.83 V    no
MB         drain-source                 0.29 V    no
MP2, MK    any                          0.08 V    no
RT, R2     any                          0 V       no
=========  ===========================  ========  ==============

With VDD at 0 V, RT and MR hold top at 0 V while rc follows VDD_H through R1, so MR's
gate sees the whole of VDD_H and MT's gate-drain pair does too. The well under R1 is at
VDD, so each R1 segment sees 3.3 V to its well. The clamp drew 0.19 uA from VDD_H at
most, so the order causes no current problem, only stress.

3. VDD first
============

The worst terminal pairs with VDD at 1.8 V and VDD_H at 0 V are listed in the
following table.

=========  ===========================  ========  ==============
Device     Worst pair                   Voltage   Above 1.98 V
=========  ===========================  ========  ==============
MR         gate-source (rc to VDD)      1.80 V    no
MP2        drain-gate (gate to bias)    1.80 V    no
MK         gate-source (bias to VSS)    1.80 V    no
R1_1..4    body to well (VDD)           1.80 V    no
RT_1       end to end                   0.94 V    no
MT         drain-gate (VDD_H to top)    0.86 V    no
MP1        drain-source (top to VDD_H)  0.86 V    no
=========  ===========================  ========  ==============

No pair exceeds 1.98 V, but VDD drives current into VDD_H. The current into the
VDD_H source passed 1 uA at VDD = 0.82 V and 10 uA at 1.09 V, and reached 6.76 mA at
1.8 V. After the mid bleed resistor RM was added, the same run gave 1 uA at 0.38 V,
10 uA at 1.01 V and 6.77 mA at 1.8 V, because RM also feeds mid from VDD and MT's
p-well at mid forward-biases into its drain at VDD_H. RM itself saw 1.80 V, and the
first order did not change. Top settled at 0.86 V, about one junction drop below VDD. This points to MR's
p-well (at VDD) forward biased into its drain at top, and MP1, whose gate rc is at
0 V, conducting from top into VDD_H. The schematic leaves the junction areas at the
model defaults, so the extracted figure will differ. If the deep n-well around MR's
isolated p-well is tied to VDD_H, as MT's is, the layout adds a direct junction from
VDD to VDD_H that the schematic does not hold.

4. Outcome
==========

The first order breaks the 1.98 V limit on MR, MT, MP1 and R1 by 1.3 V, and the second
draws milliamperes from VDD. The plan's bias scheme
does not cover either case, so the sequence is given to the user as a rule in the
datasheet of rail_clamp_2x. VDD_H minus VDD must never exceed 1.8 V, and VDD must
never exceed VDD_H, in power-up and power-down alike. Section 5 gives the reason for
1.8 V rather than the 1.98 V device limit.

5. At the edges of the rule
===========================

The stress measure was then run with the rails at the edges of a sequence rule, at
all nine corners on the schematic. Four ramps at VDD_H's rate of 3.3 V/ms were run:
VDD_H first up with VDD trailing by the allowed gap, VDD first up with VDD equal to
VDD_H until it reaches 1.8 V, and the same two orders going down. The worst pairs for
two gaps are listed in the following table.

==========  =========================  =========================
Corner      Gap 1.9 V                  Gap 1.8 V
==========  =========================  =========================
tt_27       not run                    1.824 V (MT drain-source)
tt_m40      1.999 V (MT drain-source)  1.943 V (MT drain-source)
tt_125      1.903 V (MR gate-source)   1.842 V (MP2 drain-source)
ss_m40      1.981 V (MT drain-source)  1.933 V (MT drain-source)
ss_27       1.955 V (MT drain-source)  1.860 V (MT drain-source)
ss_125      1.902 V (MR gate-source)   1.808 V (MP2 drain-source)
ff_m40      2.008 V (MT drain-source)  1.923 V (MT drain-source)
ff_27       1.904 V (MR gate-source)   1.806 V (MT drain-source)
ff_125      1.952 V (MP2 drain-source) 1.952 V (MP2 drain-source)
==========  =========================  =========================

With a gap of 1.98 V at tt_27 the worst pair was 1.994 V (MT drain-source). The
clamp mid node settles below VDD by up to 0.14 V when cold, so MT's drain-source
pair exceeds the gap. A gap of 1.8 V keeps every pair at or below 1.952 V at every
corner, so the rule given to the user is that VDD_H never exceeds VDD by more than
1.8 V. The second limit, VDD never above VDD_H, is run at its edge in both gap
columns. The figures were printed by the following command, once for each corner and
gap.

.. code-block:: console

   python3 -m hutch_rail.stress --netlist cells/rail_clamp_2x.spice --corner tt_27 \
       --sequence 1.8 --folder build/sequence/tt_27

These runs are on the schematic, before the mid bleed resistor RM was added. On the
extracted netlist without RM the same edges gave 2.06 V at ss 27 C, because VDD_H
coupled mid above top (the review of the mid bleed resistor in the design review).
With RM in the layout the edges are a row of the project's own signoff
configuration, sequence_stress, which the full signoff run at the merge of RM gave
as 1.953 V at worst (MP2 drain-source at ff 125 C) over the nine corners.
