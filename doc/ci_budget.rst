CI budget
=========

CI must end within 60 minutes, and every library that it writes is signed off by the one ``signoff run`` of ``make check``. The figures below come from the clean-clone run of commit c3259a4: ``.ci/run`` on a fresh clone beside a read-only copy of the shared folder, with an empty HOME and a fresh IXEMS_CACHE, on the 8-core machine with nothing else running. It took 2858 s (47.6 minutes) and ended with ``529 passed, 1 failed`` (one unit test that still expected the disable arc at cold alone) and ``SIGNOFF OPEN``. It is the first run with the enable arc at cold and the disable arc at every corner, each edge from a saved operating point. The run of d57991c, before them, took 2196 s (36.6 minutes).

How make check is arranged
--------------------------

Only the command itself is built before the flow starts. The extraction follows, and the unit tests are then built in the background. Each corner of the CI sample is characterised by its own ``ixems characterise --corner`` process, side by side: tt and ss, which hold the OUT to PAD and disable arcs, on two workers each, and cold, which also holds the enable arc, on five. Each corner's input pin capacitance deck runs on one more worker of its own beside the arcs. The IBIS models start at the same time: one ``ixems ibis --corner`` process a column (tt, ss and ff_3v6 of the main file, cold of the -55 C file) with two workers each at ``nice 10``, then one ``ixems ibis`` a file that finds every deck in the cache and writes it, then one ``ixems playback --corner`` process a column, and then the second parser on both files. The ICEM model of the generated networks and the ideal source (cells/sample_icem_generated.toml) starts beside them at ``nice 10``. The GPIO's ICEM model (cells/sample_icem.toml) starts inside the IBIS job once its column processes have ended, because its bank sizes Rm from the V-t decks of the typ column, which it then finds in the cache. signoff reads nothing that the IBIS or ICEM models write. ``signoff run`` starts as soon as every library is written, and the unit tests, the cached second run, our own checks, the kit point and the Yosys mapping with its OpenSTA timing run beside it. Nothing after the start of signoff rewrites a file that signoff reads. Once the IBIS and ICEM models have ended, ``ixems report`` reads every figure file and record of runs beside signoff. On the build folder of a run of the CI sample replayed from its cache it took 1.3 s of one core, so it adds nothing that the budget can see.

The tt and ss tables of the OUT to PAD arc miss the kit's medians, so no library is written there (the note Liberty characterisation of the pads), and signoff judges the cold library alone: two ngspice runs, its arcs and its logic check.

Stages of the last run
----------------------

The CPU times are bash's ``time`` over each stage's processes and every ngspice run that they waited for, as ``make check`` prints them. In this run the unit tests ran beside the characterisation, the pin capacitance deck ran after each corner's arcs on one of its workers, the cold corner had four workers, and the falling enable edges started with PAD at VDDIO; the arrangement above is the one that the run after it measures.

.. list-table::
   :header-rows: 1

   * - stage
     - wall time
     - CPU time (user and system)
     - what sets it
   * - apt-get check and CMake build of the command (ccache cold)
     - 69 s
     - about 280 s
     - the packages were already installed on this machine
   * - extraction
     - 28 s
     - about 28 s
     - Magic on one cell
   * - characterisation, three processes side by side
     - 1295 s (tt 1001 s, ss 998 s, cold 1295 s)
     - 6154 s (tt 1391 s, ss 1350 s, cold 3413 s)
     - at cold 69 decks: the probes and saved starts of three arcs, the OUT to PAD grid, the enable grid of 30 points and its 20 centres a direction, the disable grid, then the pin capacitance deck alone
   * - unit tests (built and run by ctest), beside the characterisation
     - 1143 s, ending 30 s before the characterisation
     - 883 s
     - FlowSavedStartRun.SharedStartAgreesWithAFreshOperatingPoint, FlowDisable.ReleaseAgreesWithASecondRunThroughATenthOfAnOhm, FlowMerge.OnePointAgreesWithTheUnmergedNetlist and the ngspice cases of the IBIS playback and of ICEM
   * - IBIS models: four column processes, two writers, four playback processes, and the GPIO's ICEM model inside the same job
     - 1831 s, ended 12 minutes before signoff's faults check began
     - 3185 s, of which the GPIO's ICEM model took 231 s
     - 58 IBIS decks at nice 10
   * - ICEM model of the generated networks and the ideal source
     - 6 s
     - 1 s
     - ten two-pin networks and one ideal source
   * - cached second run, beside signoff
     - a few seconds
     - a few seconds
     - netlist preparation and cache hits only (0 decks simulated)
   * - our own checks, beside signoff
     - 602 s
     - 834 s
     - the unseen points of the cold library's three arcs and of the disable arc held back at tt and ss, their saved starts, and the logic stand-ins at tt, ss and cold
   * - the kit point, beside our checks
     - 163 s
     - 74 s
     - one deck at tt
   * - signoff
     - 1465 s
     - 3472 s
     - its logic run at cold (1238 s, 1290.5 simulated ns), its arcs run (1079 s, 20 items), then its faults check (224 s, 5 faults)

The critical path is the build (69 s), the extraction (28 s), the characterisation (1295 s) and signoff (1465 s), 2858 s in all, 12.4 minutes under the 60 but 7.6 minutes over the 40 that the developers keep their own run under. Against the run at d57991c the characterisation took 565 s longer and 2355 core-seconds more: the enable arc at cold (30 grid points and 20 centres, two transients each, about 1,600 core-seconds), the disable arc at tt and ss (about 400 core-seconds each) and its saved start at cold. Each transient now starts from a saved operating point, where the earlier enable deck paid an operating point and 10 ns of power-up for every edge: that deck took the cold characterisation to 6590 core-seconds against 3405 without the arc (runs at 000e96c and 2862bdd), and the saved start holds it at 3413 with the arc. signoff took 102 s longer, because its logic step follows the library's largest delays and the enable arc's are the largest (1290.5 simulated ns against 1200.3).

Two later clean-clone runs measured the rearrangement below. The run at 9580c33 (unit tests beside signoff, the pin capacitance beside the arcs, the cold corner on five workers, the falling enable edge 1 mV below VDDIO) took 3310 s (55.2 minutes) and ended with ``531 passed, 0 failed`` and ``SIGNOFF OPEN``, but a build of the next commit ran beside its first fifteen minutes: its cold corner took 1247 s of wall time and 4349 s of CPU. The run at c9c8a39 also started signoff as soon as the cold library was written, ran tt and ss at ``nice 5`` beside it, and held the enable arc's loads up to 2.35 pF alone. Its cold corner took 749 s of wall time and 3089 s of CPU, and signoff started 15.5 minutes after the run began, but signoff's logic run took 1649 s beside tt, ss, the unit tests, the IBIS models and our checks, against 1238 s at c3259a4, and the run took 2909 s (48.5 minutes). It failed three items: a check of the signed corner that read the corner list as one line, OpenSTA's check of the mapped design, which found the 5 pF on PAD over the 2.35 pF max_capacitance that the cut enable grid gave the pin, and signoff's enable-sense fault, whose copy's ``make relib`` lost the record of its runs when the pin charge run and the arcs wrote it at once. The commit after it fixes all three and holds the enable arc's whole grid again. So on this machine the critical path is now about 18 minutes of build, extraction and cold corner and 25 to 33 minutes of signoff, and a run stays over the developers' 40 minutes while signoff's logic walk shares the machine: the next cut is a logic run with the machine to itself, which means the IBIS models and the unit tests before it and a smaller IBIS sample.

The run at 9580c33 changed four things to cut the cold corner. The unit tests, whose 883 core-seconds competed with the corners, run beside signoff, which leaves most processors idle. The pin capacitance deck, 135 simulated ns at cold, ran alone at the end of each corner on one worker, and now runs on a worker of its own beside the arcs. The cold corner has five workers. The falling enable edges start with PAD 1 mV below VDDIO, which took the quiet 0.9 ns before an edge, in a variant of one deck of ``ixems characterise``, from 2823 Newton iterations to 133 (the note Liberty characterisation of the pads, The enable arc).

signoff's runs
--------------

signoff starts one ngspice run a check and corner, and its faults check after them. ``python3 tools/signoff_times.py build/signoff/pads`` reads their start and wall times from its logs after each run of ``make check``.

.. list-table::
   :header-rows: 1

   * - run
     - simulated ns
     - wall s
   * - arcs, cold
     - 510.3
     - 1079
   * - logic, cold
     - 1290.5
     - 1238
   * - faults: the clean copies' commands (``make playback CORNER=tt``, ``make kit-point`` and ``make icem-generated``) and the enable-sense copy's ``make relib``, side by side, from 21:01:45
     - cache hits only
     - 132 to 138
   * - faults: the five copies, side by side, from 21:03:59
     - the doubled-length copy's kit-point deck; the IBIS copies' behavioural decks; the ICEM copy's networks; the enable-sense copy none
     - 81 (doubled length), 11 and 8 (the IBIS copies), 16 (Z1 and Z2 exchanged), 2 (signoff's liberty check of the enable-sense copy's cold library)

The arcs run simulates 510.3 ns and judges 20 items, the enable arc's among them; it stays shorter than the logic run. The enable-sense copy writes every library of the CI sample again from the shared cache (``make relib``), and signoff's liberty check fails its cold library for the enable arc's sense. tt and ss are not run, because no library is written there.

The IBIS models ended at 20:49:56 UTC and signoff's faults check began at 21:01:45, so every IBIS deck that the fault copies need was in the cache before they started (the design review, R22).

What sets signoff's logic step
------------------------------

signoff's logic check walks 61 sampled input vectors, 87 steps with the second steps that pull a floating PAD. The step is the largest, over the library's arcs and both edges, of four cell delays plus five transitions, at the table's first input transition and the logic check's 2 fF load. With the load axis from 0.01 pF, 2 fF lies 8 fF below the table's first column, where it lay 1.18 pF below it before. At cold our table gives 4 x 2.333 ns + 5 x 0.893 ns = 13.8 ns for the rising edge, against 14.8 ns on the earlier axis, and the run simulated 1.20 us against 1.29 us. The step follows the pad's own delays, so it grows when an arc with longer delays joins the library. The enable arc's falling edge is the slowest at cold (cell_fall 2.793 ns at 0.01 ns and 0.01 pF, against 2.550 ns for OUT to PAD), and in the run at c3259a4 the walk simulated 1.29 us.

Two cores
---------

The stages' CPU times in the run at c3259a4 add up to about 14,900 core-seconds: the characterisation 6,154, signoff 3,472, the IBIS models with the GPIO's ICEM model 3,185 (ICEM 231 of them), the unit tests 883, our checks and the kit point 908, the build and extraction about 310, and the generated ICEM sample 1. Spread over two cores that is about 124 minutes, over the limit, against about 94 at d57991c; the enable and disable arcs add about 30 minutes there. The characterisation alone would take about 51 minutes on two cores and signoff's longest run about 21 minutes more. A two-core machine therefore needs a smaller sample in CI first: the enable arc's grid at cold on the loads up to 2.35 pF (15 of its 30 points and 8 of its 20 centres, which refinement has already passed), and the playback of the typ column alone (the run at d98d794 spent 1,455 core-seconds on the IBIS model), never a skipped check.

Allowance of the parts still to come
------------------------------------

The run at c3259a4 left 12.4 minutes under the 60 on this machine and none under the developers' 40, and the run after it must show how much the rearrangement above gives back. Parts that signoff does not read can use the processors that stand idle beside signoff, which runs two ngspice processes, as long as they end before its faults check. Parts that signoff reads must be built before it starts, and so add to the characterisation stage; a fault adds to the faults check.

.. list-table::
   :header-rows: 1

   * - part
     - where it runs
     - cost and allowance
   * - PAD to IN arc at tt, !IB_MODE_SEL & !VTRIP_SEL
     - in the tt process; signoff does not simulate it, so its unseen points are ours
     - not in CI: at tt it misses the kit's transition medians and is left out, and its two passes simulated 1,126 ns outside CI (about 1,240 core-seconds by the cell's rate), which on the tt process's two workers would make tt the longest corner by about 8 minutes
   * - the slow IBIS model
     - beside signoff
     - not in CI: its decks would about double the IBIS models' core-seconds (signoff/pending, ixems:ibis:slow_model)
   * - ICEM supply-network fit and de-embedding (the generated networks, the ideal source, the GPIO pair at tt and the bank of two pads at tt)
     - beside the characterisation and inside the IBIS job, at ``nice 10``
     - measured in CI at d57991c: 237 s of CPU in all, off the critical path, against the 40 core-minutes allowed; the full run's bank of eight pads at every corner is not built yet (ixems:icem:full_run)
   * - timed paths
     - beside signoff
     - 10 core-minutes; the Yosys mapping and its OpenSTA run take 2 s
   * - xres4v2 at tt
     - a process of its own beside the corners, with its own library and signoff configuration (the design review, R23)
     - 8 minutes on the critical path by the earlier estimate, to be measured by the probe that the design review asks for
