==============================
Extended runs of rail_clamp_2x
==============================

1. Runs
=======

'make extended' was run once, outside CI, on a clone of the commit that quotes the
re-sized block's CI run ("Sizing report and review table quote the clean-clone CI run
of the re-sized block"). It first runs the corner crossings, which rewrote the report
"Corner crossings of rail_clamp_2x", and then 'signoff sim' of the stress and pulse
benches with 200 mismatch samples each at tt_27 on the extracted netlist, four runs at
a time.

The stress bench finished its 200 samples. The pulse bench had finished 44 samples
when the run was stopped, 82 minutes after it started, on a machine shared with CI
runs, to leave the cores to the CI run of the next block. The remaining 156 pulse
samples were not run.

2. Results
==========

The crossings met every limit they were judged on, with the pulse peak at 4.441 V at
worst (ss with high RC at 125 C), under the 4.5 V goal. The mismatch samples are
summarised in the following table, read from the run logs of each sample.

==========================  =======  =========  =========  =========  ========
Figure                      Samples  Nominal    Least      Greatest   Sigma
==========================  =======  =========  =========  =========  ========
stress.v_pair_max_v         200      1.800 V    1.800 V    1.800 V    0
stress.v_mim_pair_max_v     200      1.6544 V   1.6529 V   1.6651 V   1.6 mV
pulse.vddh_peak_v           44       4.1439 V   4.1342 V   4.1523 V   4.7 mV
==========================  =======  =========  =========  =========  ========

3. What broke
=============

Nothing broke in the crossings or in the samples that ran. The worst terminal pair
stays at the rail's 1.8 V in every sample, because a rail-to-rail pair sets it, and
the MiM pair that the bias stack sets moved by 12 mV at most. The pulse peak moved by
less than 10 mV over the samples that ran. The run itself did not finish within the
time that the session left for it, so the 200-sample pulse figure is not made.
