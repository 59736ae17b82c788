=======
CI time
=======

1. Where the time goes
======================

The CI job builds both clamps from source, runs the layout checks and the unit
tests, and runs signoff on each block. Nearly all of its time is ngspice on the
RC-extracted netlists (716 devices, 3062 nodes and 13200 resistors for
rail_clamp_2x, 652 devices and 10820 resistors for rail_clamp_1x). Every bench runs
at the nine corners of the locked table, the stress bench adds 30 mismatch samples
at tt_27, and each planted fault rebuilds the block in a copy, extracts it again and
reruns the bench of its row at every corner of that row, one core a fault.

Every bench prints ngspice's own account of each run (its analysis time, Newton
iterations and accepted time points), and ``python3 -m hutch_rail.ci_time cost``
reads those lines and the run folders of a CI run into the tables of sections 2
and 4. The analysis time leaves out the loading of the netlist, which the wall time
of each run holds.

2. Before the cut
=================

The tables below were read off the clean-clone CI run of commit bf50aaa, the lock
copy made for this work, with the account printed, held to two cores with
``taskset -c 0,1``. The machine was not idle during that run: runs by hand of the
studies in section 3 shared its other six cores for most of it, so its times are
longer than an idle machine gives. On an idle machine the same job took 6050 s on
two cores at commit 8834d18 (README).

That run was stopped during the signoff of rail_clamp_1x to free the machine for
the run of section 4, so the table below holds rail_clamp_2x only. The cost of
rail_clamp_1x before the cut is not tabulated.

.. include:: ci_time_before.rst

3. The cuts
===========

No row, corner, sample count, stimulus or planted fault was dropped, and no limit
moved. The runs by hand quoted in this section used the extracted netlists that
``signoff extract`` wrote for commit bf50aaa, outside CI, with the project's own
runner (``hutch_rail.sim``).

3.1 Time points where the waveform moves
----------------------------------------

The pulse benches forced a time point every 10 ps over the first 5 ns with a
1000-corner PWL source. ngspice cuts its step after each corner, so every pulse run
took about 2470 accepted points. Each pulse bench now runs the whole pulse under
ngspice's own step control with a 0.5 ns bound, then the first 5 ns again on their
own with a step of 10 ps at most, and the peak is the higher of the fine run's
maximum and the whole run's maximum after 5 ns. The whole run alone overshoots or
misses the spike, so it is not read inside the fine run's span. The spike of the
extracted rail_clamp_2x read as follows.

=======  ==============  =============  =============  =============  =============
Corner   Whole run only  Fine, 10 ps    Fine, 5 ps     Fine, 2 ps     Forced grid
=======  ==============  =============  =============  =============  =============
tt_27    4.171 V         4.145 V        4.145 V        4.145 V        4.144 V
ss_m40   4.351 V         4.386 V        4.394 V        4.397 V        4.394 V
=======  ==============  =============  =============  =============  =============

The 10 ps bound of the plan reads the spike up to 11 mV (0.3 %) under a 2 ps bound.
A shorter fine run, over the first 1 ns, was reviewed and not taken (design review,
section 7). The clamp_current bench's pulse run now ends at 20 ns, past the 15 ns of
its turn-on row, with a 0.5 ns bound; t90 read 1.808 ns at ss_m40 with both a 50 ps
and a 0.5 ns bound. Its ramp keeps a 50 ps bound, because the trigger is read
between two points of a current that rises steeply; it read 0.75 mV lower than with
the former 20 ps bound.

3.2 The powered tail
--------------------

The powered pulse runs 20 us past the pulse, because its release row reads the
supply current then. Under the trapezoidal rule a long step rings on the held rail's
fast time constants and biases the average that the row reads. Gear's method damps
them, so the whole run of the powered bench uses it with a 100 ns bound, and the fine
run goes back to the trapezoidal rule. The release ratio of rail_clamp_2x at tt_m40
read as follows.

=====================================  ===============  ===========
Run                                    Accepted points  Ratio
=====================================  ===============  ===========
Forced grid, then trapezoidal, 20 ns   4265             1.00793
Trapezoidal, 20 ns, no grid            1128             1.00002
Trapezoidal, 100 ns                    289              -3.24
Trapezoidal, 5 ns (reference)          4289             1.00733
Gear, 20 ns                            1152             1.00758
Gear, 100 ns                           312              1.00702
=====================================  ===============  ===========

3.3 Slow ramps
--------------

The power-up and sequence runs are 1 ms ramps, whose step was bounded by a
five-hundredth of the run. A run that reads only voltages now takes a hundredth: the
stress bench's power-up, and the sequence bench's terminal pairs, whose worst pair
at ff_125 read 1.80775 V, 1.80782 V and 1.8078 V with a hundredth, a two-hundredth
and a five-hundredth. The current drawn from VDD_H over the sequence's edges does
not allow it. At ff_m40 in the VDD-first edge the trapezoidal rule at a hundredth
alternated between 6.56 nA and 8.27 nA where a run at a five-thousandth read
7.41 nA, and overshot to 13.62 nA just after VDD's corner, against a peak of
13.185 nA at 1 ms. A five-hundredth read 13.186 nA, a two-hundred-and-fiftieth
13.308 nA, and Gear's method 13.39 nA even at a five-hundredth. The draw therefore
runs apart, in the bench sequence_draw, at the two corners of its row
(sequence_clamp_current), with a five-hundredth.

The power-up bench of rail_clamp_2x reads the same kind of current, and a hundredth
moved its figure by 0.23 % at most over the nine corners, so it takes a hundredth.
On rail_clamp_1x a hundredth moved the figure by up to 10 % (1.063 uA to 0.950 uA
at ss_125), so that bench keeps a five-hundredth.

3.4 One ngspice run for each command bench
------------------------------------------

The command benches loaded the extracted netlist once for every stimulus. The stress
bench's standby and power-up, the five edges of the sequence, and the clamp_current
bench's pulse and ramp now each run in one deck. Between runs the deck alters the
sources' waveforms, and where a rail is driven in one run and floats in the next,
its source reaches the rail through a link of 1 uOhm that the floating run opens to
1e15 Ohm.

3.5 The kit's start-up settings in the command benches
------------------------------------------------------

signoff's own runs, and the project's runner, read the kit's start-up settings,
among them ``ngbehavior=hsa``, but the command benches ran with one thread set and
nothing else. Without hsa ngspice took 17.9 s to load the extracted rail_clamp_2x
for an operating point, with it 3.6 s. hsa also picks the model bins of a device on a
bin edge as signoff's own runs do, which moves some figures of the command benches
(section 5).

3.6 Other cuts
--------------

No run prints its initial solution into its log (``.option noinit``). ``make test``
runs the unit tests and each block's signoff side by side, because each of them
leaves a core idle in its single-threaded steps.

4. After the cut
================

.. include:: ci_time_after.rst

The run above is the clean-clone CI run of commit f675ef4 with an empty HOME, held
to two cores with ``taskset -c 0,1`` on an otherwise idle machine. Python's SciPy,
Matplotlib and pytest and the package itself had been uninstalled before it, and
``make`` installed them.

5. Figures before and after
===========================

The figures of rail_clamp_2x are compared below. The moves of a few millivolts on
the pulse peaks come from the 10 ps fine run (section 3.1). The moves of the
clamp_current bench's ramp trigger (up to 8.7 mV, 0.5 %) come from the kit's
start-up settings (section 3.5): the same merged deck without them read the ramp
trigger at ss_m40 within 0.2 mV of the run before. sequence_clamp_current at ff_125
moved from 0.989 uA to 0.719 uA (27 %), far under its 10 uA limit. A run by hand of
the merged sequence deck at ff_125 with a five-hundredth step and without the kit's
start-up settings read 0.989305 uA, as before the cut, so the move is taken to come
from the start-up settings, whose bin choice signoff's own runs share. No run yet
shows which device's bin moves it; that stays open.

.. include:: ci_time_figures.rst

6. Whole runs
=============

The whole CI job is listed in the following table.

=======  =====  ==================================  =========
Commit   Cores  Machine                             Time
=======  =====  ==================================  =========
8834d18  2      idle                                6050 s
8834d18  8      idle                                2217 s
f675ef4  2      idle                                3930 s
0f3bd40  2      short runs by hand on other cores   4655 s
=======  =====  ==================================  =========

The job now takes 3930 s on two cores, against the 1800 s that was asked for, so
the target is missed. No eight-core run of the cut was made. In that run the
signoff of rail_clamp_2x took 3646 s and that of rail_clamp_1x 3884 s, side by side
with the unit tests. What remains is mostly the fine run that the plan asks of every
pulse run (about 511 points), the planted faults that rerun a pulse bench at nine
corners on one core each, the sequence's draws at a five-hundredth step, and the
power-up of rail_clamp_1x at a five-hundredth.

7. The pad ring
===============

The ring's extracted netlist holds both clamps, so a time point costs about the sum
of the two blocks'. Its eight ESD modes at three corners are 24 pulse runs of the
fine and whole run each, about as many points as the nine pulse corners of both
clamps together, so by the same measure the ring would add several hundred seconds
on two cores before its stress runs, its extraction and its planted faults, over the
15 minutes that the plan gives it.

8. What the remaining time is made of
=====================================

The runs by hand in this section used the extracted netlists and the decks that
signoff wrote in the clean-clone CI run of commit f675ef4, with the kit's start-up
settings, one run a core, outside CI.

8.1 The linear solve
--------------------

``perf record`` over the fine run of rail_clamp_1x's powered bench at tt_27 (511
points, 1251 Newton iterations, 42 s) put 60 % of the samples in one inner loop, a
sparse column update of the form x[i] -= L[p] * x[j] over KLU's packed factor. The
ngspice binary has no symbols, so the loop was named from its machine code, not from a
symbol. Each Newton iteration therefore costs mostly the numeric LU factorisation of
the extracted network, about 34 ms a iteration on one idle core, rather than the
evaluation of the 652 devices. ngspice's other solver (Sparse 1.3) took 689 s for the
same run.

The extracted resistor networks are dense: rail_clamp_1x has 10820 resistors on 2829
nodes, and 1638 of them are over 1 MOhm; rail_clamp_2x has 13200, of which 2359 are over
1 MOhm. A copy of the 1x netlist without those 1638 resistors ran the same fine run in
20.7 s and read the spike 12 uV higher. The time does not follow that cut in any
steady way, though: copies without the resistors over 10 kOhm, 100 kOhm and 10 MOhm
took 21.5 s, 32.2 s and 39.2 s, copies of the whole netlist with only the order of its
resistor lines shuffled took 28.6 s, 34.6 s and 47.8 s, and two runs of one unchanged
deck, side by side on two cores, took 27.6 s and 42.0 s. A single timing on this
machine therefore carries up to about a third of noise, and the fill of the
factorisation depends on the ordering that KLU finds for each network. No layout was
changed for it, and signoff's netlists are simulated as they are extracted.

Four runs of that deck held to two cores took 93 s, twice the 46 s of two runs, so
running more ngspice processes than cores costs no throughput here, and running the
two blocks' signoffs side by side neither gains nor loses against running them one
after the other, apart from the idle core of the single-threaded steps.

8.2 The powered pulse of rail_clamp_1x
--------------------------------------

The powered bench of rail_clamp_1x took 3480 s of the 12554 s of ngspice analysis in
the CI run (27.7 %), and its runs at 27 C and -40 C took 300 s to 640 s each against
30 s to 52 s at 125 C. In those runs the chain does not hold VDD steady under the
pulse: it regulates VDD (report "Powered pulse of rail_clamp_1x") and the loop
oscillates. At tt_27, between 20 ns and 100 ns, VDD swings between 2.40 V and 3.27 V,
with 87 turning points under a 10 ps step bound and 137 with Gear's method at the same
bound, and the whole run puts about 1050 of its 1553 points into those 100 ns.
The oscillation stays at every step bound that was tried (10 ps and 0.5 ns, trapezoidal
and Gear), so it is the circuit's, not the integrator's. It does not set the row,
whose peak is the 4.07 V spike of the first nanosecond, but the whole run at the
bench's 100 ns bound reads the highest point after the fine span 54 mV (1.7 %) lower
than a 10 ps run does, and the printed plateau depends on where in a swing 90 ns
falls (2.45 V in the CI run, 3.14 V under a 10 ps bound with the trapezoidal rule).
A trigger that holds the clamp on once fired is the block's next design step; until it lands, this
bench costs what its oscillation costs.

8.3 Where it stands
-------------------

The job takes 3930 s on two cores, over the specification's 60 minutes as well as the
1800 s asked for. The cuts of section 3 are those that the plan allows without moving a
row, a corner or a stimulus. The rest of the time is the fine run that the plan asks
of every pulse run (3292 s of the 12554 s of analysis, 26 %), the powered oscillation of
rail_clamp_1x (section 8.2), the planted faults, each a pulse or stress bench at nine
corners, and under all of them the factorisation of section 8.1.

The hold bench of both clamps (report "Hold after a fast edge") came after this
section was written. In the clean-clone CI run of commit 0f3bd40 on two cores it took
116 s of analysis on rail_clamp_2x and 2324 s on rail_clamp_1x, whose chain lets go in
bursts, and the whole job took 4655 s.

9. The trigger of rail_clamp_1x
===============================

Most of the remaining time of rail_clamp_1x was its chain ringing under a powered
pulse and letting go in bursts in the hold bench (section 8.2). Its trigger has since
changed (report "Powered pulse of rail_clamp_1x", section 4). MC couples VDD's edge
onto the clamp gate, and MN3 and MG are long, so that a powered hit leaves the gate
up and VDD settles instead of ringing. The Newton iterations of the two benches at
the nine corners are listed in the following table. The first column comes from the
clean-clone CI run of commit 0f3bd40, the others from signoff runs of the spec group
on the working copies of commits d754c41 (MC with the short MN3 and MG) and 9c58cd8
(MC with the long ones), held to six cores.

==============================  ==============  ==============  ==============
Bench, whole run                0f3bd40         d754c41         9c58cd8
==============================  ==============  ==============  ==============
pulse_powered, 27 C and -40 C   about 12000     5870 to 7048    848 to 2266
pulse_powered, 125 C            under 1000      819 to 859      848 to 1377
hold                            1225 to 33886   998 to 23771    362 to 1349
==============================  ==============  ==============  ==============

The spec group of rail_clamp_1x took 953 s on six cores at d754c41 and 540 s at
9c58cd8. The planted fault coupling_removed takes MC out, so its nine powered runs
ring as the block did before (2283 to 4981 iterations), and they are now the
block's most expensive runs. The faulted netlist of rc_cut_tenfold, run by hand on
the powered bench at four corners (ss_m40, tt_27, ss_125, ff_125), took 718 to 790
iterations, so the powered runs of rc_cut_tenfold_powered do not ring.

The clean-clone CI run of commit 9c58cd8 with an empty HOME, held to two cores on an
otherwise idle machine, took 4820 s and failed. The signoff of rail_clamp_2x took
3972 s and that of rail_clamp_1x 4794 s, of which 2740 s were its spec group and 2053 s
its planted faults. In the faulted netlist of coupling_removed the powered bench's
operating point at tt_27 settled with the clamp on and VDD near 0.75 V, the transient
could not start, and signoff counted the fault as not caught. The bench now sets
``.nodeset v(vdd)={vdd}``, and the same deck with that line read 4.27 V on that
netlist. That line alone did not hold in the clean-clone CI run of 59c8536 on eight
cores. Magic's extraction differs from run to run, and on that run's faulted netlist
Newton's first steps overflowed a res_xhigh_po body at tt_27 and ff_27. ngspice
printed the overflow as an error, signoff voided both runs, and the fault was not
caught. The bench now also sets ``.nodeset v(xdut.rc)={vdd}``. On that netlist the
operating point at both corners then came out in standby with no error, and
``signoff sim`` of pulse_powered on a fresh extraction of the faulted block read
4.14 V to 4.32 V at the nine corners, also with no error. The job is still over the specification's 60 minutes on two cores. Most of
what rail_clamp_1x gained in its spec group went to the ringing powered runs of the
new fault coupling_removed, and rail_clamp_2x alone now takes over an hour on two
cores shared with rail_clamp_1x.
