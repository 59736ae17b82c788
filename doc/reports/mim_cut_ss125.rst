==============================
RC capacitance cut at ss 125 C
==============================

1. Runs
=======

The 1 A, 100 ns pulse bench was run on the schematic at corner ss_125, once on the
committed cell and once on a copy in which C1 and C2 are each cut tenfold in area (w and
l of 12.97 um). With the MiM corner of ss_125, the cut leaves 0.101 of the nominal RC
capacitance. Both were run again with the pulse held for 3 us, to find when VDD_H first
passes 5.0 V after the turn-on spike. No extracted netlist was run.

The runs were made by the following command, which writes the cut cell, the bench
copies and the waves into build/study/ and rewrites this page.

.. code-block:: console

   python3 -m hutch_rail.study mim_cut

2. Peaks
========

The figures are listed in the following table. The peak is taken from t = 0, the
plateau at 90 ns, and the hold is the time at which VDD_H passes 5.0 V under
the held pulse.

=======  ======  =======  =======  =======
Run      Peak    At       Plateau  Hold
=======  ======  =======  =======  =======
nominal  4.77 V  0.09 ns  3.77 V   1925 ns
cut      5.12 V  0.17 ns  3.87 V   186 ns
=======  ======  =======  =======  =======

Only the cut peak is above the 5.0 V limit of pulse_peak_vddh. Both peaks are the turn-
on spike, at 0.09 ns and 0.17 ns, not a climb after a release. In the cut run rc
followed VDD_H up to 1.90 V within the first 0.1 ns (against 0.36 V in the nominal run),
so MP1 was driven less hard and MR conducted from the start. Top trailed the nominal run
(3.98 V against 4.16 V at 0.1 ns).

3. Release
==========

The node voltages at the end of the pulse (100 ns) are listed in the following table.

=======  ======  ======  ======  ======  ======
Run      VDD_H   top     gate    rc      VDD
=======  ======  ======  ======  ======  ======
nominal  3.77 V  3.76 V  3.76 V  0.76 V  0.08 V
cut      3.90 V  3.74 V  3.70 V  2.85 V  1.95 V
=======  ======  ======  ======  ======  ======

MR did not release the clamp within the 100 ns pulse in either run. At 100 ns the lower
clamp gate of the cut run was still at 3.70 V, and top stayed within 0.16 V of VDD_H. MR
did conduct, but its source is the floating VDD rail (100 pF in the bench), so it
charged VDD, to 1.95 V in the cut run and 0.08 V in the nominal run, instead of pulling
top down. Under the held pulse the lower gate of the cut run began to fall at 160 ns,
when VDD had risen to within 1.17 V of top. MP2's gate and the keeper's gate are both
fed from VDD through R2, so the clamp lets go as VDD approaches top. The hold time
therefore depends on the VDD rail capacitance as well as on tau.
