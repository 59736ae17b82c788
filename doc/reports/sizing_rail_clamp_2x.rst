==========================
Sizing of rail_clamp_2x
==========================

1. Tool
=======

The sizing tool reads the requirements, margins and assumptions of the target file
and writes every device size of the block into the sizes file beside it, which names
its generator in its first lines. Device currents come from single-device ngspice
runs at each of the nine corners, kept in the committed device table, and resistor
and MiM values from the kit's cards by hand, with res_xhigh_po's temperature
coefficients kept. The gate-current terms of the loaded cards are listed in the
report "Gate current terms in the model cards": igcmod and igbmod are 0 in every bin
that the block uses, so the bias stack works through subthreshold current alone.

The figures below were printed by the following commands. The first regenerates the
device table, the second the sizes file and its report.

.. code-block:: console

   python3 -m hutch_rail.devices
   python3 -m hutch_rail size targets/rail_clamp_2x.toml --report

The release model takes the clamp's plateau Vp at ss_125 and MP1's turn-on voltage
Vt1 there (0.295 V, MP1 at 1 uA with 1.5 V across it), and gives the on-time after a
hit as tau x ln(Vp / Vt1). The power-up bound takes MP1's current with the lag of rc
behind VDD_H, tau x 3.3 V / 1 ms, as its source-gate voltage and 1.5 V across it. The
tool takes the shortest tau that keeps the hold margin. No bound comes from catching a
planted fault.

2. Sizes
========

The computed sizes are listed beside the block's present sizes in the following
table. Transistors are fingers x w/l and resistors segments x w/l, in um.

======  ===============  ===============  ==============================
Device  Computed         Present          Override
======  ===============  ===============  ==============================
MT, MB  296 x 4/0.15     300 x 4/0.15
MP1     1 x 5/0.5        24 x 5/0.18      24 x 5/0.18 (mp1_spike)
MP2     1 x 5/0.5        20 x 5/0.5       20 fingers (mp2_spike)
MK      1 x 2/0.5        1 x 2/0.5
MR      not sized        4 x 5/0.15
MS      1 x 0.5/4        1 x 0.5/4
C1, C2  47.51 x 47.51    41 x 41
R1      1 x 0.35/20      4 x 0.35/20
RT      3 x 0.35/17.97   3 x 0.35/23
R2      1 x 0.69/0.58    1 x 0.69/0.51    l 0.51 (r2_shortest)
RM      2 x 0.35/10.25   2 x 0.35/10
======  ===============  ===============  ==============================

The tool would change R1, C1 and C2, so tau falls from about 1 us to 333 ns at tt_27,
trim the clamp by four fingers, and change the lengths of RT and RM. The present
block misses the tool's gate-load rule on rc (1.69 pF against 2.01 pF), which is what
sizes the MiMs up. The overrides keep MP1 and MP2 at the block's sizes, because the
pull-up equation cannot see the turn-on spike of the pulse. Their reasons are given in
the target file. The block is not built from these sizes yet.

3. Conditions
=============

Each condition of the equations, the corner at which it binds and its margin are
listed in the following table, with the overrides applied.

===========  ========  =====================================================  ========
Condition    Corner    Figures                                                Margin
===========  ========  =====================================================  ========
plateau      ss_125    channels 3.74 V + 1 A x (0.455 + 0.3) Ohm = 4.49 V     1.002
                       against 5.0 V less 0.5 V
hold         ss_125    on-time 2.72 x 200 ns = 546 ns against 240 ns          2.28
powerup      ff_125    lag 1.09 mV, MP1 106 nA against 10 uA / 2              47
powerup      ff_m40    lag 1.68 mV, MP1 37 pA against 10 uA / 2               1.3e5
rc_load      ss_m40    2.01 pF against 10 x 201 fF of gates on rc             1.00
rc_area      layout    4521 um2 against 0.4 x 12000 um2                       1.06
standby      tt_27     5.87 nA against 50 nA                                  8.5
standby      ff_125    601 nA against 1710 nA / 1.5                           1.9
bias_budget  tt_27     4.03 nA against 20 nA                                  5.0
cmid_band    ff_125    19.5 uV from VDD_H / 2 against 0.15 V                  7700
mp1_pullup   ss_125    38.5 mA against 651 uA                                 59
mp2_pullup   ss_125    16.1 mA against 325 uA                                 50
keeper       ss_125    30.1 uA against 10 x 42 pA                             7.2e4
top_rise     ff_125    349 kOhm x 143 nA = 50 mV against 50 mV                1.00
top_load     ss_125    12.3 uA against 0.01 x 38.5 mA                         31
gate_feed    ff_m40    2.13 kOhm x 408 fF = 0.87 ns against 1 ns              1.15
===========  ========  =====================================================  ========

The RC window runs from 146 ns (hold) to 79 us (power-up at ff_125) in tau at tt_27.
The upper bound is set at ff_125, where MP1 leaks most, and not at the long-RC corner
ff_m40. The tests of the upper bound cover either corner binding.

4. Predictions
==============

The tool's predictions were compared with schematic runs of the same sizes, rendered
from the sizes file, by the test file of the predictions. The figures are listed in
the following table.

==========================  =========  ==========  ========  ==========
Figure                      Predicted  ngspice     Ratio     Tolerance
==========================  =========  ==========  ========  ==========
Standby current, tt_27      5.87 nA    5.35 nA     1.10      1.5 times
Standby current, ff_125     601 nA     546 nA      1.10      1.5 times
Clamp channels at 1 A,      3.74 V     3.83 V      0.976     10 %
ss_125, near 90 ns
tau, tt_27                  333 ns     335 ns      0.994     10 %
==========================  =========  ==========  ========  ==========

The standby current is the sum of MP1's and the clamp stack's off-state currents and
the bias stack's current. The clamp voltage is compared on the channels alone, since
the schematic has no contacts or buses. The tau run holds R1 and the two MiMs of the
sized cell alone, stepped by 1 V. All four are within their tolerance. The turn-on
spike is not predicted. On the same sized schematic the pulse peaked at 4.74 V at
ss_125.

5. Planted fault
================

The planted fault sizing_us_for_ms reads the 1 ms power-up time as 1 us in the lag of
rc. The tool's tests then fail, among them the unit checks of the lag and of the
longest tau, and every run of the tool stops with an empty RC window.
