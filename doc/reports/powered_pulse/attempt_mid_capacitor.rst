============================================
Powered pulse, attempt 3: a capacitor on mid
============================================

With the smaller MR of attempt 1, an nfet capacitor of 120 fingers of 5/1 um (about
600 um2 of gate, about 5 pF with its gate on mid at 1.8 V) was added from mid to
VSS, so that MT, whose gate sits at VDD when the block is powered, carries the first
charge of the pulse into it before MB turns on. It was added on one piece of mid of a
copy of the extracted netlist, by the attempt mos_mid of the following command.

.. code-block:: console

   python3 -m hutch_rail.study powered

VDD_H peaked at 6.01 V at ss_m40 and 5.86 V at tt_27, the best of the three attempts
and still 1.0 V over the limit at ss_m40. By hand, another 1 V would need about three
times the capacitance again, over the project's area goal. The row stays missed.
