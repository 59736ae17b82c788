=======================================
Powered pulse, attempt 1: a smaller MR
=======================================

MR's four fingers of 5/0.15 um were replaced by one finger of 2/1 um, so that MR
fights MP1 less for top while rc rests at 3.3 V. The change was made on a copy of
the extracted netlist by the attempt mr_small of the following command.

.. code-block:: console

   python3 -m hutch_rail.study powered

VDD_H peaked at 6.61 V at ss_m40 and 6.40 V at tt_27, against 7.08 V and 6.87 V
for the block in the same run, and was 4.68 V and 4.47 V at 90 ns, against 5.31 V
and 5.10 V. The plateau moved under the 5.0 V limit, but the turn-on spike did not.

The same MR, with RT cut to about 75 kOhm, also went through a full signoff run of
the block on a working tree that was not committed. The powered peak was 5.95 V to
6.60 V over the nine corners, and the planted RC capacitance cut was no longer caught
by pulse_peak_vddh (4.91 V at ss_125). The row stays missed.
