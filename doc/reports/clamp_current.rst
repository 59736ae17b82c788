============================================
Clamp current and resistor temperature
============================================

1. Clamp current
================

The command bench clamp_current reads the extracted netlist of rail_clamp_2x, finds
every nfet finger with its drain or source on a piece of VDD_H (300 terminals of
MT), saves their channel and impact-ionisation currents with the sign of their
drain-source voltage, and sums the current that they take from VDD_H. It runs the
1 A, 100 ns pulse with VDD floating, and VDD_H ramped from 0 V to 5 V in 10 ns and
held for 10 ns with VDD floating. The figures of the full signoff run of the block
are listed in the following table.

========  ============  ===================  ====================
Corner    Turn-on       VDD_H at 10 mA       Current at 5 V
                        (ramp)               (ramp)
========  ============  ===================  ====================
tt_27     1.810 ns      1.82 V               1.43 A
tt_m40    1.809 ns      1.91 V               1.58 A
tt_125    1.812 ns      1.69 V               1.25 A
ss_m40    1.809 ns      1.94 V               1.62 A
ss_27     1.810 ns      1.85 V               1.42 A
ss_125    1.812 ns      1.72 V               1.19 A
ff_m40    1.809 ns      1.88 V               1.51 A
ff_27     1.810 ns      1.79 V               1.41 A
ff_125    1.811 ns      1.65 V               1.29 A
========  ============  ===================  ====================

The rows ramp_trigger_vddh (at most 4.0 V) and ramp_clamp_current (at least 1.0 A)
are met at every corner. The turn-on (stretch row turn_on_clamp, at most 15 ns) is the
time at which the clamp carries 90 % of the pulse. The forced 1 A source holds it
within 12 ps of 1.80 ns, the time at which the source itself reaches 90 %, because
VDD_H rises until the clamp carries the current whatever its gate does. On the
schematic at tt_27, R2 raised a hundredfold kept the lower gate near 1 V, VDD_H rose
to 11.5 V instead of 4.5 V, and the turn-on moved by 35 ps only. The ramp, which is
driven by voltage, moved its 10 mA point from 1.76 V to 5 V. A slow gate is
therefore a case for the ramp rows, not for the turn-on figure.

The sum was compared once with MT's own drain and impact-ionisation current, saved by
name in a copy of the schematic pulse bench at tt_27 (test
test_schematic_matches_the_pulse_bench). They agreed within 1 uA at 90 ns and within
0.01 ps at the turn-on, against the test's tolerances of 2 % and 0.1 ns.

2. Resistor temperature
=======================

ngspice 45 drops tc1 and tc2 of the res_xhigh_po body, because the kit writes its
value as an expression, so no signoff corner sees the resistors drift. The command
bench rtemp scales the length of every res_xhigh_po body of the extracted netlist so
that its resistance takes the kit's temperature factor, keeps the contact heads, and
reruns the pulse bench at ss_125 and the power-up bench at ff_m40. The factor is 0.795
at ss_125 and 1.182 at ff_m40, with the kit's tc1 of -1.47e-3 less 5e-7 times the
sheet resistance. A 20 um body scaled to 125 C at tt read 114.89 kOhm in ngspice
against 114.91 kOhm by hand (test test_scaled_body_reads_the_kit_resistance_at_125c),
and 147.25 kOhm unscaled.

In the full signoff run of the block the pulse peaked at 4.854 V at ss_125 with the
scaled bodies (pulse_peak_vddh_rtemp, at most 5.0 V), against 4.847 V unscaled, and
the power-up current was 0.0101 uA at ff_m40 (powerup_clamp_current_rtemp, at most
10 uA), the same as unscaled, because off-state current sets it and not the RC lag.

The same bench runs on rail_clamp_1x, whose one R1 body is scaled. In the whole
signoff run of rail_clamp_1x on the working copy of the commit that adds its two rows,
the pulse peaked at 2.830 V at ss_125 with the scaled body (pulse_peak_vdd_rtemp, at
most 3.6 V), against 2.738 V unscaled. The shorter RC constant lets the clamp gate
fall earlier in the 100 ns pulse, and the rise of 92 mV shows that the row reads the
circuit. The power-up current was 0.0476 uA at ff_m40 (powerup_clamp_current_rtemp, at
most 10 uA), against 0.0475 uA unscaled, because the charging of C1 over the 1 ms
ramp sets it and not the RC lag.
