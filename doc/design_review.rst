=============
Design review
=============

1. Findings of the first review
===============================

The plan was reviewed once before design work began, in the design review of the
first plan. Each finding, its fix and the test or run that covers it are listed in
the following table. A pending item is named by its row in the signoff pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 27 40

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Nothing releases the clamp, so a tenfold MiM cut passes the pulse row
     - High
     - Release device MR (20/0.15 um, own p-well at VDD) from top to VDD, gated by rc
     - Pending: hutch_rail:fault:mim_cut_tenfold, failing pulse_peak_vddh on the
       RC-extracted netlist (signoff run). The schematic run in the report "RC
       capacitance cut at ss 125 C" gave 5.11 V for the cut against 4.77 V nominal,
       but MR did not release within the 100 ns pulse, and the cut is caught only
       through its turn-on spike.
   * - 2
     - After a release the clamp regulates, and the tau window criterion was wrong
     - High
     - Fault defined as both MiMs cut tenfold. The catch condition is dropped from
       sizing (see case 2 below)
     - Pending: hutch_rail:sizing:equations and hutch_rail:sizing:prediction_vs_ngspice.
       The fault entry as for finding 1.
   * - 3
     - Power-up false trigger at 125 C through MP2's leakage
     - High
     - MP2 lengthened to 0.5 um, keeper kept on the bias node
     - powerup_clamp_current at all nine corners (signoff run), and pending
       hutch_rail:fault:keeper_removed. Not rerun here.
   * - 4
     - Contact and bus resistance left out of the pulse budget
     - Medium
     - Locked limits set parasitics = "rc". Sizing adds a series-resistance term,
       about 1600 to 2000 um per device
     - pulse_peak_vddh on the RC-extracted netlist (signoff run), and pending
       hutch_rail:sizing:prediction_vs_ngspice
   * - 5
     - The pulse peak is a turn-on spike near 0.3 ns
     - Medium
     - Pulse bench measures from t = 0 with a 10 ps step over the first 5 ns
     - The committed pulse bench. The spike at ss 125 C is 4.77 V on the present
       schematic (report "RC capacitance cut at ss 125 C"). It was 5.16 V before R2
       was cut to about 1.6 kOhm, because MP2's gate followed top through its gate
       capacitance and turned MP2 off.
       Pending: hutch_rail:sizing:prediction_vs_ngspice for the spike prediction.
   * - 6
     - RC spread of 2.5x across corners, with ff -40 C as the long-RC corner
     - Medium
     - Corner table carries the temperature coefficients. Hold at ss 125 C,
       power-up lag at ff -40 C
     - Pending: hutch_rail:sizing:prediction_vs_ngspice. Hand values and ngspice
       checks are in the report "RC constant window", which also shows that ngspice
       drops the resistor's temperature coefficients.
   * - 7
     - CI time budget does not close
     - Medium
     - About 20 s per run with a bounded step, fault rebuilds counted, whole signoff
       run timed under 45 minutes
     - The timing line that the signoff make target prints in CI. Not measured yet.

2. Cases of the second review
=============================

The two cases of the second review and their outcome are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Case
     - Outcome
     - Fix and cover
   * - 1, rail order
     - At tt 27 C with VDD at 0 V, MR, MT, MP1 and R1 see 3.30 V, above 1.98 V.
       With VDD_H at 0 V no pair exceeds 1.80 V, but 6.76 mA flows from VDD into
       VDD_H (report "Rail order at tt 27 C").
     - Sequence rule for the user in the port table of the rail_clamp_2x datasheet:
       VDD_H at most 1.8 V above VDD, and VDD never above VDD_H. At the edges of
       that rule the stress measure gave at most 1.952 V over the nine corners on
       the schematic, while a 1.9 V gap reached 2.008 V at ff -40 C (same report,
       section 5). The edges are not a signoff row.
   * - 2, tau window
     - Hand tau is 597 ns at ss 125 C and 1518 ns at ff -40 C. The power-up lag at
       ff -40 C is 5.0 mV against the 0.75 V that turns MP1 on, and the on-time at
       ss 125 C is 1552 ns with the temperature factor kept (report "RC constant
       window"). The window holds.
     - Sizing rule in that report. Pending: hutch_rail:sizing:equations and
       hutch_rail:sizing:prediction_vs_ngspice.
