==============================================
Powered pulse, attempt 2: coupling capacitors
==============================================

With the smaller MR of attempt 1, two MiM capacitors were added, one from VDD_H to
top and one from top to the lower clamp gate, so that a fast rise of VDD_H lifts the
lower gate before MP1 and MP2 can. Each capacitor sees at most the voltage of a
device pair that the block already holds. They were added on one piece of each net
of a copy of the extracted netlist, at 30 x 30 um and at 50 x 50 um, by the attempts
mim_30 and mim_50 of the following command.

.. code-block:: console

   python3 -m hutch_rail.study powered

VDD_H peaked at 6.38 V (30 um) and 6.37 V (50 um) at ss_m40, and at 6.185 V and
6.175 V at tt_27, 0.2 V under attempt 1. The larger pair, about 10 pF of MiM, gained
nothing over the smaller. The 50 um pair alone would take about 5000 um2, against
1600 um2 left under the project's area goal. The row stays missed.
