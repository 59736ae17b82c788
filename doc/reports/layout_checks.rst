==========================================
Guard-ring and tap checks of rail_clamp_2x
==========================================

1. Checks
=========

Neither DRC nor LVS notices a clamp drawn without its guard ring, or with fingers
far from a substrate tap, yet the tap spacing is what keeps a wide clamp conducting
evenly (Analysis of Gate-Bias-Induced Heating Effects in Deep-Submicron ESD Protection
Designs, Sections III and IV). Two KLayout scripts read each block's GDS and the
[layout] limits of its target file, and 'make check-layout' runs both on every block
in CI.

The guard-ring check (checks/guard_ring.py) finds the clamp fingers as nfet gates in
diffusion islands of two or more gates, and wants a closed ring of contacted p+ tap
in the substrate around every finger group, no narrower than guard_width, with no
step between neighbouring contacts longer than guard_contact_gap, and a path through
metal from the ring to the VSS label. The tap check (checks/taps.py) measures, for
every finger, the farthest point of its gate from a contacted p+ tap of its own well,
against tap_spacing, and each finger's drawn width against finger_width. Each prints
what it measured, exits with 1 on a violation and with 2 on a missing or unreadable
GDS, cell, layer or limit.

2. Limits
=========

The limits are listed in the following table. The fingers are drawn 4 um wide after
the heating paper, and the other three are margins over what the layout draws.

=================  ========  =================================================
Limit              Value     Reason
=================  ========  =================================================
tap_spacing        3 um      A group of ten fingers between two tap columns   
finger_width       4 um      The uniform-conduction finger width of the plan
guard_width        0.41 um   One contact column with its enclosure
guard_contact_gap  1.5 um    Corners of the ring hold no contacts
=================  ========  =================================================

3. Results
==========

The following table gives what 'make check-layout' printed for rail_clamp_2x, built
from the sizes file of the re-sized block.

=============================  ==================================================
Figure                         Measured
=============================  ==================================================
Clamp fingers                  656 in 66 groups (MT 328, MB 328)
Ring                           closed around all 66 groups
Ring width                     0.410 um on every side
Ring contacts                  1458, pitch 0.340 um, widest step 1.115 um
Ring to VSS                    through metal to the VSS label on met4
Worst finger to tap            2.650 um (MB, and the same in MT)
Widest finger                  4.000 um
=============================  ==================================================

4. Planted faults
=================

The planted fault guard_ring_dropped removes the ring from the layout writer, and its
signoff entry runs 'make check-layout', which must print "no guard ring". A test patch
moves one tap column of MB by 0.38 um, so that one finger lies 3.005 um from its tap,
one grid step past the limit, and the tap check names that finger (test file of the
layout checks). The tests also build small GDS files of their own: a closed ring, a
ring with one gap of one grid step, a ring with no contacts, fingers at exactly the
spacing and one grid step past it, an empty file and a file with no ring layer.

5. What is not checked
======================

The checks leave the following out. Taps are not traced to their net (MB's to VSS,
MT's to mid), so a tap counts if it carries a contact. Only the p+ ring's closure and
its enclosure of the MT and MB groups are checked, not the ring around MR, MK and the
rest of the block, and the ring's li1 and metal1 are checked for one path to VSS, not
for continuity or resistance. MT's n-well ring and deep n-well are not checked. A
finger outside a group of two or more gates is caught only by the finger count against
the target. The tap distance is sampled on the 5 nm grid.
