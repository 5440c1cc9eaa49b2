CI budget
=========

CI must end within 60 minutes, and every corner that it builds is signed off by the one ``signoff run`` of ``make check``. The figures below come from the last clean-clone run: ``.ci/run`` on a fresh clone of commit 484e86a beside a read-only copy of the shared folder, with an empty HOME and a fresh IXEMS_CACHE, on the 8-core machine. It ended with ``358 passed, 0 failed`` and exit 0 after 3457 s (57.6 minutes). It was the first run with the IBIS playback and the two IBIS faults in CI. The machine was not quiet during it: from its 12th to its 54th minute a separate signoff run of one arcs deck (nice 0), a separate characterisation of the enable arc on two workers (nice 5), one direct kit-point run and two fault copies outside signoff shared the processors, so its later stages ran slower than they would alone. The runs before it took 3042 s (5d9cfaf), 3098 s (c40858c) and 3041 s (e6e05ee), each beside smaller separate runs.

How make check is arranged
--------------------------

Only the command itself is built before the flow starts; the unit tests are built and run in the background, because they share nothing with the flow. The extraction follows, and then each corner of the CI sample is characterised by its own ``ixems characterise --corner`` process with its own workers, side by side: five at tt, which holds the OUT to PAD and enable arcs, and two at ss and cold. The IBIS model starts at the same time, one ``ixems ibis --corner`` process a column (tt, ss, ff_3v6) with two workers each at ``nice 10``, followed by one ``ixems ibis`` that finds every deck in the cache and writes the file, the playback of its tt column, and then the second parser. signoff reads nothing that the IBIS model writes. ``signoff run`` starts as soon as every library is written, and the cached second run, our own checks and the kit point run beside it, at a lower priority (``nice``) so that signoff's longest run, which sets the end of CI, keeps its processor. Nothing after the start of signoff rewrites a file that signoff reads: libraries and records are written beside and renamed, and an equal file is left as it is.

Stages of the last run
----------------------

.. list-table::
   :header-rows: 1

   * - stage
     - wall time
     - CPU time
     - what sets it
   * - apt-get check, CMake build and pyibis-ami into build/venv-ibis
     - 66 s
     - not recorded
     - the packages were already installed on this machine; a fresh machine adds their download
   * - unit tests (ctest), beside the next stages
     - 43 s of ctest, not on the critical path
     - about 43 s
     - FlowHand.MeasuresMatchTheWaveform and the IBIS playback tests, which run ngspice
   * - extraction
     - 29 s
     - about 29 s
     - Magic on one cell
   * - characterisation, three processes side by side
     - 654 s
     - at most 2 x 3 x 654 s = 3924 s
     - tt: 670 simulated ns in 7 decks, ss: 611 ns in 7 decks, cold: 576 ns in 7 decks, each as a probe stage and one pass
   * - IBIS model, three column processes, the writer and the playback at tt, beside the characterisation and signoff
     - 2955 s, not on the critical path (it ended 8 minutes before signoff); 1945 s in the run at c40858c, on a quieter machine
     - 3799 s user and 60 s system (bash's ``time``)
     - 39 decks at nice 10, and the playback's transistor deck of 75 simulated ns into the unseen load with its two behavioural decks
   * - cached second run, beside signoff
     - a few seconds
     - a few seconds
     - netlist preparation and 21 cache hits
   * - our own checks, beside signoff
     - 2243 s
     - at most 2 x 2243 s
     - three unseen-point decks and three stand-in decks of 738 simulated ns at nice 10, sharing the spare processors with the IBIS model and the separate runs
   * - signoff
     - 2705 s
     - 10250 s user and 50 s system
     - its logic run at cold (2499 s), then its faults check (199 s)

signoff's runs
--------------

signoff starts one ngspice run a check and corner, all six at once, and its faults check after them. ``python3 tools/signoff_times.py build/signoff/pads`` reads their times from its logs after each run of ``make check``.

.. list-table::
   :header-rows: 1

   * - run
     - simulated ns
     - wall s
   * - arcs, tt
     - 227.6
     - 882
   * - arcs, ss
     - 320.8
     - 868
   * - arcs, cold
     - 181.6
     - 932
   * - logic, tt
     - 1766.7
     - 2402
   * - logic, ss
     - 2388.0
     - 2357
   * - logic, cold
     - 1289.7
     - 2499
   * - faults: the clean copy's command (``make playback CORNER=tt``)
     - the behavioural decks only
     - 98
   * - faults: the two IBIS copies, side by side
     - the behavioural decks only
     - 96 and 98

In the run at 5d9cfaf, on a quieter machine, the three logic runs took 2192 s (tt), 2194 s (ss) and 2297 s (cold). The logic runs cost more a simulated nanosecond at the fast corners (cold: 1.8 s a ns) than at ss (0.92 s a ns), whose slower edges need fewer time points. With four corners (the run at 130036b, ff included and characterised with a second refinement pass), none of the four logic runs had finished after 37 minutes, and CI would have ended after about 75 minutes. That run was stopped, and ff is left out because its tables miss the kit's medians (signoff/pending has the row).

signoff runs its faults check only after every other check. It first runs each distinct fault command once on a clean copy, and then every fault's copy side by side. Each copy compiles the command alone in a build folder of its own (build/cmake-fault), because the files of build/cmake name the original tree, and it shares the result cache, so only what its patch touches is simulated again. In the run at 484e86a each compile took about a minute at two jobs. CI now installs ccache and points every build at build/ccache with a base folder of /, so a copy elsewhere finds the entries of CI's own build: a copy outside CI with the pull-up patch applied found 34 of its 35 compiles there and built the command in 10 s.

What sets signoff's logic step
------------------------------

signoff's logic check walks 61 sampled input vectors. The 26 of them that leave PAD floating take a second step, so that PAD is pulled to each rail (from 0.2 to 0.95 of a step), and each corner's run is 87 steps long. The step follows the library's delays: it is the largest, over the library's arcs and both edges, of four cell delays plus five transitions, taken at the table's first input transition and at the logic check's 2 fF load, which our tables reach by extrapolation below 1.18 pF. At tt our tables give 4 x 3.41 ns + 5 x 1.33 ns = 20.3 ns for the rising edge, which is the step that signoff's report implies (it reads PAD at 0.9 of a step, 18.3 ns). The steps of the last run, from the times in signoff's report, were:

.. list-table::
   :header-rows: 1

   * - corner
     - step (ns)
     - simulated (us)
   * - tt
     - 20.3
     - 1.77
   * - ss
     - 27.4
     - 2.39
   * - cold
     - 14.8
     - 1.29

The step is set by the pad's own delays at the corner, so it can only grow as arcs with longer delays join the library. The ``vectors`` key could shorten the walk by at most 16% at the same coverage and is not used, and no setting is chosen to shorten a check.

Allowance of the parts still to come
------------------------------------

The critical path is the build and the pyibis-ami download (about 1 minute), the extraction and characterisation (11.4 minutes), signoff's longest logic run (38.3 minutes on a quiet machine, 41.7 in the last run) and its faults check (3.3 minutes), so about 5 minutes are left on a quiet machine. The IBIS model and its playback use part of the processor time that is free beside the characterisation and signoff. Parts that signoff does not read can use the rest, at a lower priority, without lengthening CI, as long as they end before signoff does. Parts that signoff reads must be built before it starts, and so add to the characterisation stage; a fault adds to the faults check, after the logic runs.

.. list-table::
   :header-rows: 1

   * - part
     - where it runs
     - allowance
   * - enable arc at tt (in CI from 4e76583)
     - in the tt process beside OUT to PAD, whose workers go from two to five (``make check`` and ``ixems plan --corner-workers tt=5``); it joins signoff's arcs run at tt
     - the plan's estimate for the tt process grows from 9.8 to 10.6 minutes on five workers, under the 12-minute allowance. The clean-clone run at f76788d, with four workers at tt and the arc's grid one load column short (so that a second refinement pass ran), took 1049 s to characterise, against 654 s without the arc, which would have put CI past 60 minutes; it then stopped at 2741 s, before signoff ended, when make check misread the summary line of the kit point (fixed in 1e0edc8). The column is now in the first pass and tt has five workers. signoff's arcs run at tt, alone on the enable library, took 317 s, and the step of its logic check at tt grows from about 20.3 ns to 21.6 ns, so the tt logic run grows by about 6%, to about cold's
   * - kit point at tt (in CI from 55d01a2)
     - beside our own checks, on workers of its own
     - one deck of about 70 simulated ns, 140 s of one core
   * - faults: the doubled output-stage length and the enable sense (from 55d01a2 and 4e76583)
     - signoff's faults check, beside the IBIS copies
     - the length copy compiles and runs one kit-point deck (about 140 s of one core); the enable copy compiles and writes the libraries again from the cache; both side by side with the IBIS copies, so the faults check grows from 3.3 to about 5 minutes
   * - disable arcs at tt
     - a process of its own beside the corners, before signoff; signoff does not simulate them, so their unseen points are ours
     - 6 minutes of wall on two workers: the disable deck is shorter than the enable deck, since its delay does not grow with the load
   * - PAD to IN arcs at tt
     - as above; signoff does not simulate them, so their unseen points are ours
     - as above, with the input transitions capped at 25 ns
   * - IBIS playback at ss and ff_3v6
     - after the IBIS model, beside signoff
     - 5 core-minutes: the transistor deck into the unseen load took about 2 to 3 minutes of one core a column, and the behavioural decks seconds
   * - ICEM fit and de-embedding (two pads at tt)
     - beside signoff
     - 40 core-minutes
   * - timed paths and Yosys mapping
     - beside signoff
     - 10 core-minutes
   * - xres4v2 at tt
     - a process of its own beside the corners, before signoff (signoff's logic check then runs one more cell)
     - 8 minutes on the critical path, which the 5 minutes left cannot hold: it needs a cut elsewhere first
