Time of the continuous integration
==================================

``.ci/run`` installs what it needs, builds the logic and the core's layout (``make all``), runs the project's tests (``make test``) and the layout rules (``make rules``), prints signoff/pending, and then signs off every configuration in signoff/. The plan aims at 30 minutes on 8 cores. This page records how the time is spent, and each attempt to shorten it, kept or not.

How the sign-off runs
---------------------

There are four configurations. signoff/rutlaf.toml holds the specification's rows and most of the project's own, signoff/core.toml the drawn core's, and signoff/restart.toml and signoff/sampler.toml the restart rows and the sampled_response row, which were moved out of rutlaf.toml because their runs are the longest (see Attempts). restart.toml and sampler.toml include signoff/common/filter.toml, as rutlaf.toml does, so the three share the same cells and simulator settings.

CI starts three lanes at once, each running its configurations one after another with a fixed number of parallel runs (``signoff run FILE -j N``):

================  =============================================  ==============
Lane              Configurations                                 Parallel runs
================  =============================================  ==============
1                 restart                                        1
2                 core, then sampler                             3
3                 rutlaf                                         7
================  =============================================  ==============

For the first minutes eleven runs share the eight cores. Each run keeps its own time-out, which the sign-off sets from the bench's ``minutes``, and CI stops any configuration that has not ended after 90 minutes and fails it. A configuration that no lane names runs last on lane 1, on one core, so that a new configuration is never left out. CI prints each step's wall time, each configuration's time and verdict, and each bench's runs and core-minutes (``scripts/bench_times.py``, which reads the start and end of every run's log in the sign-off's folders).

The final run
-------------

``.ci/run`` on a clean clone of commit a6d551a, with an empty HOME, ended green in 1695 s (28 minutes), with all four configurations at SIGNOFF PASS. Its steps and configurations took:

==============================================  ==========
Step or configuration                           Wall time
==============================================  ==========
Tools, build, tests, layout rules, pending      18 s
restart (lane 1, one run)                       1132 s
core (lane 2, three runs)                       388 s
sampler (lane 2 after core, three runs)         609 s
rutlaf (lane 3, 57 runs, the faults' 13)        1677 s
The whole run                                   1695 s
==============================================  ==========

The run at commit 5ccf652, whose changes since a6d551a share testbench code without changing what it does, printed the same figures in every configuration in 1656 s (restart 1112 s, core 360 s, sampler 612 s, rutlaf 1636 s).

The processes of the run at a6d551a used 193 CPU-minutes (``time``'s user time). The filter's lane sets the wall time. Its runs began with eleven runs on the eight cores and ended with its planted faults, which take about 100 s at two or three runs at a time.

Each bench's core-minutes, as CI printed them, are in the README. They are each run's wall time, so they count a little more than the CPU used while eleven runs shared the cores. The cal runs take 143 of the 238, the thd runs 31, the sampler 29 and the restart 19.

Attempts
--------

Each attempt below names its run. Times are wall-clock on this machine's 8 cores.

.. list-table::
   :header-rows: 1
   :widths: 28 42 30

   * - Attempt
     - What was run and seen
     - Kept or not
   * - All configurations one after another, the restart among the filter's rows (before this page)
     - ``.ci/run`` on a clean clone of commit bb28e28: about 40 minutes, of which 263 s the core's sign-off, 1947 s the filter's rows and 173 s its planted faults. The restart run started about 17 minutes into the filter's rows and ran mostly alone for its last minutes (14.5 minutes in all).
     - Replaced by the lanes.
   * - The restart rows in a configuration of their own, on a lane of one core, followed by the core's configuration on the same core, beside the filter's rows on seven (commit 3ea8ade)
     - Not run. Its lane would have run the restart and then the core's three cal runs one after another, about 940 s and 3 x 330 s by the later run's times, longer than the filter's lane.
     - Replaced before any run by the three lanes below.
   * - Three lanes: restart on one core, core on three, the filter's rows on seven (commit c6cc923)
     - ``.ci/run`` on a clean clone: 1867 s in all, the filter's lane 1850 s, the restart 940 s and the core 383 s. The three sampler runs (about 500 s each) started 1229 s into the filter's rows, after every other row had started, and ran with five cores idle until 1742 s. The run failed for another reason (the sampler's hold node, doc/failures.rst).
     - The lanes kept; the sampler moved out.
   * - The sampled_response row in a configuration of its own, after the core's on lane 2 (commit a6d551a)
     - ``.ci/run`` on a clean clone: 1695 s in all. The sampler's three runs ran from 388 s to 997 s beside the others, and the filter's lane ended at 1677 s, 173 s sooner than with the sampler among its rows. The restart took 1132 s against 940 s, because it shared the cores with more runs for longer.
     - Kept.
   * - The same lanes on 26 December, with no change to any circuit or bench (commit f07e4b5)
     - ``.ci/run`` on a clean clone: 2801 s and red. The restart took 1798 s, core 598 s and the filter's lane 2773 s, and the sampler's three runs passed their 15-minute time-outs. Every bench took 1.6 to 1.9 times its core-minutes at a6d551a (doc/failures.rst, Time-outs on a slower machine).
     - Lanes kept; every configuration now sets patience = 2, doubling each time-out.
   * - reltol 1e-3 for the calibration's transient, the held-code AC left as it is (an earlier attempt, recorded in doc/failures.rst under Whole-circuit runs past their time-out under load)
     - About twice as fast and every figure at tt unchanged, but at ss_cold with the core extracted the run stopped with a timestep too small at 216.7 us, with trouble at iref, before iref had its 1 pF.
     - Not kept.
   * - The same, again, with iref's 1 pF (commit 7a30ecb, a copy with ``option reltol=1e-3`` before the cal testbench's transient)
     - ``signoff sim signoff/rutlaf.toml cal --corner tt --samples 0 -j 1`` on a copy with the change and on one without, side by side: 169 s against 226 s, 6477 time points against 8447 in the transient, code 31 in both, and every figure equal to six digits but the gain of the 1 kHz tone, -6.12013 dB against -6.12014 dB. Only tt was run.
     - Not kept: the bar is every code and every figure unchanged at every corner and in every sample, which needs the whole of the cal rows run twice, and the earlier attempt failed at ss_cold. It would save about a quarter of the cal runs' 106 core-minutes.
   * - ngspice's KLU solver for the calibration's transient
     - Not run again. The toolchain notes (section ngspice) give a cal run at tt of 462 s with KLU against 478 s with Sparse at pivrel 0.5, side by side, and KLU breaks .noise.
     - Not kept.
