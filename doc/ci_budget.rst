CI budget
=========

CI must end within 60 minutes, and every corner that it builds is signed off by the one ``signoff run`` of ``make check``. The figures below come from the last clean-clone run: ``.ci/run`` on a fresh clone of commit c40858c beside a read-only copy of the shared folder, with an empty HOME and a fresh IXEMS_CACHE, on the 8-core machine, which ran nothing else but a separate ``ixems playback`` at nice 19 (two ngspice workers) during its first 33 minutes. It ended with ``341 passed, 0 failed`` and exit 0 after 3098 s (51.6 minutes). It was the first clean-clone run with the IBIS model in CI. The runs before it, without the model, took 3041 s (e6e05ee, beside separate runs of ``ixems ibis`` and of the full tt run) and 3179 s (d0abb0c).

How make check is arranged
--------------------------

The unit tests start in the background at once, because they share nothing with the flow. The extraction follows, and then each corner of the CI sample is characterised by its own ``ixems characterise --corner`` process with its own two workers, side by side. The IBIS model starts at the same time, one ``ixems ibis --corner`` process a column (tt, ss, ff_3v6) with two workers each at ``nice 10``, followed by one ``ixems ibis`` that finds every deck in the cache and writes the file, and then the second parser. signoff reads nothing that the IBIS model writes. ``signoff run`` starts as soon as every library is written, and the cached second run and our own checks run beside it, our checks at a lower priority (``nice``) so that signoff's longest run, which sets the end of CI, keeps its processor. Nothing after the start of signoff rewrites a file that signoff reads: libraries and records are written beside and renamed, and an equal file is left as it is.

Stages of the last run
----------------------

.. list-table::
   :header-rows: 1

   * - stage
     - wall time
     - CPU time
     - what sets it
   * - apt-get check, CMake build and pyibis-ami into build/venv-ibis
     - about 60 s
     - not recorded
     - the packages were already installed on this machine; a fresh machine adds their download
   * - unit tests (ctest), beside the next stages
     - 39 s of ctest, not on the critical path
     - about 39 s
     - FlowHand.MeasuresMatchTheWaveform and the IBIS playback tests, which run ngspice
   * - extraction
     - 36 s
     - about 36 s
     - Magic on one cell
   * - characterisation, three processes side by side
     - 672 s
     - at most 2 x 3 x 672 s = 4032 s
     - tt: 576 simulated ns in 7 decks, ss: 537 ns in 7 decks, cold: 495 ns in 7 decks, each as a probe stage and one pass
   * - IBIS model, three column processes and the writer, beside the characterisation and signoff
     - 1945 s, not on the critical path (it ended 16 minutes before signoff)
     - not recorded by this run (``make check`` now records it in build/ibis.time); the plan estimates 75.8 core-minutes
     - 39 decks at nice 10: nine power-up records, six V-t decks of 196 simulated ns, nine ramped sweeps, three AC runs, nine operating points, the charge deck and the input thresholds
   * - cached second run, beside signoff
     - a few seconds
     - a few seconds
     - netlist preparation and 21 cache hits
   * - our own checks, beside signoff
     - 1272 s
     - at most 2 x 1272 s = 2544 s
     - three unseen-point decks and three stand-in decks of 163 simulated ns at nice 10, sharing the spare processors with the IBIS model (958 s in the run before, beside separate runs of ``ixems ibis``)
   * - signoff
     - 2305 s
     - 9100 s user and 16 s system (bash's ``time`` over signoff and its children)
     - its logic run at cold (2297 s)

signoff's runs
--------------

signoff starts one ngspice run a check and corner, all six at once. ``python3 tools/signoff_times.py build/signoff/pads`` reads their times from its logs after each run of ``make check``.

.. list-table::
   :header-rows: 1

   * - run
     - simulated ns
     - wall s
   * - arcs, tt
     - 227.6
     - 809
   * - arcs, ss
     - 320.8
     - 790
   * - arcs, cold
     - 181.6
     - 851
   * - logic, tt
     - 1766.7
     - 2192
   * - logic, ss
     - 2388.0
     - 2194
   * - logic, cold
     - 1289.7
     - 2297

The logic runs cost more a simulated nanosecond at the fast corners (cold: 1.8 s a ns) than at ss (0.92 s a ns), whose slower edges need fewer time points. With four corners (the run at 130036b, ff included and characterised with a second refinement pass), none of the four logic runs had finished after 37 minutes, and CI would have ended after about 75 minutes. That run was stopped, and ff is left out because its tables miss the kit's medians (signoff/pending has the row).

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

The critical path is the build and the pyibis-ami download (about 1 minute), the extraction and characterisation (11.8 minutes) and then signoff's longest logic run (38.3 minutes), so about 8 minutes are left on it. The IBIS model now uses part of the processor time that is free beside the characterisation and signoff, and it ended 16 minutes before signoff. Parts that signoff does not read can use the rest, at a lower priority, without lengthening CI, as long as they end before signoff does. Parts that signoff reads must be built before it starts, and so add to the characterisation stage.

.. list-table::
   :header-rows: 1

   * - part
     - where it runs
     - allowance
   * - enable and disable arcs at tt
     - their own ``ixems characterise`` processes beside the corners, before signoff; the enable arc joins signoff's arcs check, a seventh run beside the others
     - 11 minutes of wall on two workers each (about 500 simulated ns, as the tt OUT to PAD sample), so that characterisation does not grow; the enable delays are close to OUT to PAD's, so the logic step should not grow, which the first run must confirm
   * - PAD to IN arcs at tt
     - as above; signoff does not simulate them, so their unseen points are ours
     - as above, with the input transitions capped at 25 ns
   * - IBIS tables at tt, ss and ff_3v6
     - beside the characterisation and signoff, one process a column
     - in CI now: 1945 s of wall in the last run, and 13.6 minutes a column on two workers by the plan (allowance 16 minutes a column, ``ixems plan --ibis-allowance-minutes``)
   * - IBIS playback at tt, ss and ff_3v6
     - after the IBIS model, beside signoff
     - 10 core-minutes: a run outside CI took about 2 to 3 minutes of one core for each transistor deck into the unseen load and seconds for each playback deck; the DC points between the table rows add three operating points a column if they are run as such
   * - ICEM fit and de-embedding (two pads at tt)
     - beside signoff
     - 40 core-minutes
   * - timed paths and Yosys mapping
     - beside signoff
     - 10 core-minutes
   * - xres4v2 at tt
     - a process of its own beside the corners, before signoff (signoff's logic check then runs one more cell)
     - 8 minutes on the critical path
   * - the five faults
     - in signoff's fault copies, which share the cache, so each reruns only what its patch touches
     - the IBIS and Z1/Z2 faults within the IBIS and ICEM allowances; the length-doubled fault one direct OUT to PAD run at 90.3 pF (about 70 simulated ns); the enable-sense fault no simulation

These allowances are estimates from the rates above, not measurements; each part measures its own cost when it lands and updates this note.

A two-core machine
------------------

The CPU time of the last run was about 20,500 core-seconds: signoff 9,120, characterisation at most 4,030, our checks at most 2,540, the IBIS model about 4,550 by the plan's estimate (its CPU time was not recorded in that run), and the rest under 300. On two cores that is close to 3 hours, and signoff alone, with six ngspice runs sharing two cores, would take about 78 minutes. CI on a two-core machine would therefore miss the 60 minutes by far; the budget above holds only for the 8-core machine.
