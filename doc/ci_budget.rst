CI budget
=========

CI must end within 60 minutes, and every library that it writes is signed off by the one ``signoff run`` of ``make check``. The figures below come from the last complete clean-clone run: ``.ci/run`` on a fresh clone of commit ddcec50 beside a read-only copy of the shared folder, with an empty HOME and a fresh IXEMS_CACHE, on the 8-core machine. It ended with ``390 passed, 0 failed`` and exit 0 after 1830 s (30.5 minutes). From its 16th minute to its end a characterisation outside CI ran beside it on two workers at ``nice 5``, while six of the eight cores were otherwise idle. The run before it, at d98d794 (without the -55 C IBIS file and with the playback of the tt column alone), took 1781 s (29.7 minutes), with a four-worker run outside CI beside it for its last 12 minutes. The last run before the parallel transistors were merged, at f361404, took 3508 s (58.5 minutes).

How make check is arranged
--------------------------

Only the command itself is built before the flow starts. The extraction follows, and then the unit tests are built and run in the background, since one of them simulates a point on the extraction. Each corner of the CI sample is characterised by its own ``ixems characterise --corner`` process with two workers, side by side. The IBIS models start at the same time: one ``ixems ibis --corner`` process a column (tt, ss and ff_3v6 of the main file, cold of the -55 C file) with two workers each at ``nice 10``, then one ``ixems ibis`` a file that finds every deck in the cache and writes it, then one ``ixems playback --corner`` process a column, and then the second parser on both files. signoff reads nothing that the IBIS models write. ``signoff run`` starts as soon as every library is written, and the cached second run, our own checks and the kit point run beside it at ``nice 10``. Nothing after the start of signoff rewrites a file that signoff reads.

Since the load axis starts at 0.01 pF, the tt and ss tables miss the kit's medians and no library is written there (the note Liberty characterisation of the pads), so signoff judges the cold library alone: two ngspice runs, its arcs and its logic check, where it ran six before.

Stages of the last run
----------------------

The CPU times are bash's ``time`` over each stage's processes and every ngspice run that they waited for, as ``make check`` prints them.

.. list-table::
   :header-rows: 1

   * - stage
     - wall time
     - CPU time (user and system)
     - what sets it
   * - apt-get check, CMake build of the command (ccache cold) and pyibis-ami into build/venv-ibis
     - 58 s
     - about 280 s (a build of the command alone at eight jobs took 267 s of user time outside CI)
     - the packages were already installed on this machine; a fresh machine adds their download
   * - extraction
     - 28 s
     - about 28 s
     - Magic on one cell
   * - characterisation, three processes side by side
     - 507 s (tt 407 s, ss 372 s, cold 508 s)
     - 2425 s (tt 766 s, ss 690 s, cold 968 s)
     - 11 decks a corner, one pass with its centres, then the builder's comparison with the kit
   * - unit tests (built and run by ctest), beside the characterisation
     - 317 s, not on the critical path
     - 294 s
     - the test build at two jobs, then FlowMerge.OnePointAgreesWithTheUnmergedNetlist (one point on the merged and the unmerged extraction) and the ngspice cases of the IBIS playback
   * - IBIS models: four column processes, two writers, four playback processes, beside the characterisation and signoff
     - 843 s, ended 12 minutes before signoff's faults check began
     - 2570 s
     - 54 decks at nice 10, and the transistor deck of 65 to 112 simulated ns into the unseen load at each column
   * - cached second run, beside signoff
     - a few seconds
     - a few seconds
     - netlist preparation and cache hits only
   * - our own checks, beside signoff
     - 310 s
     - 424 s
     - the unseen points of the cold library and the logic stand-ins at tt, ss and cold
   * - the kit point, beside our checks
     - 114 s
     - 60 s
     - one deck of about 70 simulated ns at tt
   * - signoff
     - 1235 s
     - 1938 s
     - its logic run at cold (1089 s), then its faults check (144 s)

The critical path is the build (58 s), the extraction (28 s), the characterisation (507 s) and signoff (1235 s), 1828 s in all, so about 29.5 minutes are left under the 60. At f361404 the same path took 3508 s: the characterisation 711 s and signoff 2670 s. The merge took about a third off every transient, and the tt and ss libraries, which signoff judged there, are not written now.

Since that run, each corner whose library is written also runs its input pin capacitance deck, alone, after the arcs' stages (the note Liberty characterisation of the pads, Pin capacitance). At cold it simulates 135.3 ns and took about two minutes of one core outside CI, so the cold process and the critical path grow by about that much. ``ixems plan`` counts the deck at every corner that holds an arc, since it cannot know which libraries the kit screen will leave out, and its estimate of the longest corner rose to 12.3 min (ss, whose deck of 228.4 ns does not run while its library is left out) and 12.1 min at cold, so the allowance a corner in ``make check`` is 13 min where it was 12.

signoff's runs
--------------

signoff starts one ngspice run a check and corner, and its faults check after them. ``python3 tools/signoff_times.py build/signoff/pads`` reads their start and wall times from its logs after each run of ``make check``.

.. list-table::
   :header-rows: 1

   * - run
     - simulated ns
     - wall s
   * - arcs, cold
     - 165.0
     - 400
   * - logic, cold
     - 1200.3
     - 1089
   * - faults: the clean copies' commands (``make playback CORNER=tt`` and ``make kit-point``), side by side, from 05:56:38
     - cache hits only
     - 67 and 65
   * - faults: the three copies, side by side, from 05:57:44
     - the doubled-length copy's kit-point deck; the IBIS copies' behavioural decks
     - 76 (doubled length), 8 (each IBIS copy)

At f361404 the logic runs took 2339 s (tt), 2358 s (ss) and 2488 s (cold), and the arcs runs 854 to 906 s; the cold logic run now takes 1089 s for 1200.3 simulated ns, against 2488 s for 1289.7 ns. tt and ss are not run, because no library is written there.

The IBIS models ended at 05:44:01 UTC and signoff's faults check began at 05:56:38, so every IBIS deck that the fault copies need was in the cache before they started (the design review, R22).

What sets signoff's logic step
------------------------------

signoff's logic check walks 61 sampled input vectors, 87 steps with the second steps that pull a floating PAD. The step is the largest, over the library's arcs and both edges, of four cell delays plus five transitions, at the table's first input transition and the logic check's 2 fF load. With the load axis from 0.01 pF, 2 fF lies 8 fF below the table's first column, where it lay 1.18 pF below it before. At cold our table gives 4 x 2.333 ns + 5 x 0.893 ns = 13.8 ns for the rising edge, against 14.8 ns on the earlier axis, and the run simulated 1.20 us against 1.29 us. The step follows the pad's own delays, so it grows when an arc with longer delays joins the library.

Two cores
---------

The stages' CPU times add up to about 8,000 core-seconds: the characterisation 2,425, the IBIS models 2,570, signoff 1,938, our checks and the kit point 484, the unit tests 294 and the build and extraction about 310. Spread over two cores that is about 67 minutes, over the limit, where the run at f361404 needed about 14,000 core-seconds, about two hours. The critical path alone on two cores is shorter: the characterisation's 2,425 core-seconds take about 20 minutes there, and signoff's longest run, one core for 1089 s, about 18 minutes more, but the IBIS models, which take their processors beside the characterisation and signoff here, would then queue behind them. A two-core machine therefore needs a smaller IBIS sample in CI first, such as the playback of the typ column alone (the run at d98d794 spent 1,455 core-seconds on the IBIS model, against 2,570 here with the -55 C file and every column played back), never a skipped check.

Allowance of the parts still to come
------------------------------------

About 29.5 minutes are left on the critical path. Parts that signoff does not read can use the processors that stand idle beside signoff, which now runs two ngspice processes, as long as they end before its faults check. Parts that signoff reads must be built before it starts, and so add to the characterisation stage; a fault adds to the faults check.

.. list-table::
   :header-rows: 1

   * - part
     - where it runs
     - allowance
   * - enable arc at tt and its sense fault
     - in the tt process; a library with it at tt brings the tt corner back into signoff, whose arcs and logic runs at tt then run beside those at cold
     - at 1e0edc8 the arc added 281 s to the characterisation stage (935 s against 654 s) and its sense fault 16 s to the faults check. With the merge and the new load axis its grid must be chosen again. The tt logic run took 2310 s at 1e0edc8; if it shrinks as the cold one did (2488 s to 1089 s), an estimate and not a measurement, the critical path would stay near 35 minutes
   * - disable arcs at tt
     - a process of its own beside the corners, before signoff; signoff does not simulate them, so their unseen points are ours
     - 6 minutes of wall on two workers
   * - PAD to IN arcs at tt
     - as above; signoff does not simulate them, so their unseen points are ours
     - as above, with the input transitions capped at 25 ns
   * - the slow IBIS model
     - beside signoff
     - not in CI: its decks would about double the IBIS models' 2,570 core-seconds (signoff/pending, ixems:ibis:slow_model)
   * - ICEM fit and de-embedding (two pads at tt)
     - beside signoff
     - 40 core-minutes
   * - timed paths and Yosys mapping
     - beside signoff
     - 10 core-minutes
   * - xres4v2 at tt
     - a process of its own beside the corners, with its own library and signoff configuration (the design review, R23)
     - 8 minutes on the critical path by the earlier estimate, to be measured by the probe that the design review asks for
