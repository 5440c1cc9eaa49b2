CI budget
=========

CI must end within 60 minutes, and every corner that it builds is signed off by the one ``signoff run`` of ``make check``. The figures below come from the last complete clean-clone run: ``.ci/run`` on a fresh clone of commit 1e0edc8 beside a read-only copy of the shared folder, with an empty HOME and a fresh IXEMS_CACHE, on the 8-core machine, which ran nothing else but, in its first three minutes, one compile of the command at two jobs and ``nice 19``. It ended with ``371 passed, 0 failed`` and exit 0 after 3690 s (61.5 minutes), over the limit. It held the enable arc from OE_N at tt, which the CI sample has since left out for that reason, and its faults check caught all four faults. The runs before it, without the enable arc and with fewer faults, took 3457 s (484e86a, beside separate runs that slowed it), 3042 s (5d9cfaf) and 3098 s (c40858c); the run at f76788d stopped at 2741 s on a fault of the CI script.

How make check is arranged
--------------------------

Only the command itself is built before the flow starts; the unit tests are built and run in the background, because they share nothing with the flow. The extraction follows, and then each corner of the CI sample is characterised by its own ``ixems characterise --corner`` process with its own workers, side by side, each with two workers (``TT_WORKERS`` of tests/check.sh gives tt more when its sample grows). The IBIS model starts at the same time, one ``ixems ibis --corner`` process a column (tt, ss, ff_3v6) with two workers each at ``nice 10``, followed by one ``ixems ibis`` that finds every deck in the cache and writes the file, the playback of its tt column, and then the second parser. signoff reads nothing that the IBIS model writes. ``signoff run`` starts as soon as every library is written, and the cached second run, our own checks and the kit point run beside it, at a lower priority (``nice``) so that signoff's longest run, which sets the end of CI, keeps its processor. Nothing after the start of signoff rewrites a file that signoff reads: libraries and records are written beside and renamed, and an equal file is left as it is.

Stages of the last run
----------------------

.. list-table::
   :header-rows: 1

   * - stage
     - wall time
     - CPU time
     - what sets it
   * - apt-get check, CMake build of the command (ccache, cold) and pyibis-ami into build/venv-ibis
     - 89 s
     - not recorded
     - the packages were already installed on this machine; a fresh machine adds their download
   * - unit tests (built and run by ctest), beside the next stages
     - not on the critical path
     - not recorded
     - the test build at two jobs, then FlowHand.MeasuresMatchTheWaveform and the IBIS playback tests, which run ngspice
   * - extraction
     - 39 s
     - about 39 s
     - Magic on one cell
   * - characterisation, three processes side by side
     - 935 s (654 s in the run at 5d9cfaf, without the enable arc)
     - at most 9 x 935 s
     - tt on five workers: 18 decks of OUT to PAD and the enable arc (plan: 1830 simulated ns); ss and cold on two: 7 decks each (611 and 576 ns)
   * - IBIS model, three column processes, the writer and the playback at tt, beside the characterisation and signoff
     - 2624 s, not on the critical path (it ended 16 minutes before signoff)
     - 3890 s user and 61 s system (bash's ``time``, without the playback)
     - 39 decks at nice 10, and the playback's transistor deck of 75 simulated ns into the unseen load with its two behavioural decks
   * - cached second run, beside signoff
     - a few seconds
     - a few seconds
     - netlist preparation and cache hits only
   * - our own checks and the kit point, beside signoff
     - 1688 s
     - at most 4 x 1688 s
     - unseen-point decks of both tt arcs, ss and cold, three stand-in decks and the kit point's deck, at nice 10
   * - signoff
     - 2627 s
     - 10114 s user and 37 s system
     - its logic run at cold (2449 s), then its faults check (171 s)

signoff's runs
--------------

signoff starts one ngspice run a check and corner, all six at once, and its faults check after them. ``python3 tools/signoff_times.py build/signoff/pads`` reads their times from its logs after each run of ``make check``.

.. list-table::
   :header-rows: 1

   * - run
     - simulated ns
     - wall s
   * - arcs, tt (OUT to PAD and the enable arc)
     - 520.2
     - 1149
   * - arcs, ss
     - 320.8
     - 864
   * - arcs, cold
     - 181.6
     - 892
   * - logic, tt
     - 1873.6
     - 2310
   * - logic, ss
     - 2388.0
     - 2320
   * - logic, cold
     - 1289.7
     - 2449
   * - faults: the clean copies' commands (``make playback CORNER=tt`` and ``make kit-point``), side by side
     - cache hits only
     - 5 and 5
   * - faults: the four copies, side by side
     - the doubled-length copy's kit-point deck; the IBIS copies' behavioural decks
     - 162 (doubled length), 11 (each IBIS copy), 16 (the enable sense: 11 to build, 5 for signoff's liberty check)

The enable arc made the tt logic walk 1873.6 ns against 1766.7 ns, since its delays set a longer step. In the run at 5d9cfaf, on a quieter machine, the three logic runs took 2192 s (tt), 2194 s (ss) and 2297 s (cold). The logic runs cost more a simulated nanosecond at the fast corners (cold: 1.8 s a ns) than at ss (0.92 s a ns), whose slower edges need fewer time points. With four corners (the run at 130036b, ff included and characterised with a second refinement pass), none of the four logic runs had finished after 37 minutes, and CI would have ended after about 75 minutes. That run was stopped, and ff is left out because its tables miss the kit's medians (signoff/pending has the row).

signoff runs its faults check only after every other check. It first runs each distinct fault command once on a clean copy, and then every fault's copy side by side. Each copy compiles the command alone in a build folder of its own (build/cmake-fault), because the files of build/cmake name the original tree, and it shares the result cache, so only what its patch touches is simulated again. In the run at 484e86a each compile took about a minute at two jobs. CI now installs ccache and points every build at build/ccache with a base folder of /, so a copy elsewhere finds the entries of CI's own build: in the run at 1e0edc8 the clean copies took 5 s each and the IBIS copies 11 s, and the faults check as a whole 171 s, most of it the one deck that the doubled-length copy simulates.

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

Without the enable arc, the critical path is the build and the pyibis-ami download (about 1.5 minutes), the extraction and characterisation (11.6 minutes in the run at 5d9cfaf), signoff's longest logic run (38.3 minutes there, on cold) and its faults check (about 3 minutes, most of it the doubled-length copy's deck), so about 5 minutes are left on it. Parts that signoff does not read can use the processors that are free beside the characterisation and signoff, at a lower priority, without lengthening CI, as long as they end before signoff's faults check starts, which needs the IBIS model in the cache. Parts that signoff reads must be built before it starts, and so add to the characterisation stage, and they slow signoff's logic runs by sharing the processors; a fault adds to the faults check, after the logic runs.

.. list-table::
   :header-rows: 1

   * - part
     - where it runs
     - allowance
   * - enable arc at tt (left out of CI)
     - in the tt process beside OUT to PAD, with more workers (``TT_WORKERS`` of tests/check.sh and ``ixems plan --corner-workers``); it joins signoff's arcs run at tt, and its sense fault signoff's faults check
     - measured, and over: the run at 1e0edc8 held it on five workers with its grid of 15 points in one pass, and took 3690 s. Its characterisation stage took 935 s against 654 s, and signoff's longest logic run 2449 s against 2297 s, while the IBIS model, which ran beside them, ended 16 minutes later than in the run at 5d9cfaf. The run at f76788d, with four workers at tt and a second refinement pass for the arc, had taken 1049 s to characterise. A cheaper enable deck (shorter tie and quiet waits) or a smaller CI grid must come first
   * - kit point at tt (in CI from 55d01a2)
     - beside our own checks, on workers of its own
     - one deck of about 70 simulated ns, 140 s of one core
   * - fault: the doubled output-stage length (in CI from 55d01a2)
     - signoff's faults check, beside the IBIS copies
     - its copy compiles from ccache and runs one kit-point deck: 162 s in the run at 1e0edc8, which set the faults check's 171 s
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
