CI budget
=========

CI must end within 60 minutes, and every corner that it builds is signed off by the one ``signoff run`` of ``make check``. The figures below come from the last clean-clone run: ``.ci/run`` on a fresh clone of commit e6e05ee beside a read-only copy of the shared folder, with an empty HOME and a fresh IXEMS_CACHE, on the 8-core machine. It ended with ``305 passed, 0 failed`` and exit 0 after 3041 s (50.7 minutes). It shared the machine with a hand run of ``ixems ibis`` (three or four ngspice workers at nice 5 to 19) and with the check stage of the full tt run (two workers at nice 10), so its times are upper bounds. The run before it, of commit 578aadf on a quiet machine, took 3119 s.

How make check is arranged
--------------------------

The unit tests start in the background at once, because they share nothing with the flow. The extraction follows, and then each corner of the CI sample is characterised by its own ``ixems characterise --corner`` process with its own two workers, side by side. ``signoff run`` starts as soon as every library is written, and the cached second run and our own checks run beside it, our checks at a lower priority (``nice``) so that signoff's longest run, which sets the end of CI, keeps its processor. Nothing after the start of signoff rewrites a file that signoff reads: libraries and records are written beside and renamed, and an equal file is left as it is.

Stages of the last run
----------------------

.. list-table::
   :header-rows: 1

   * - stage
     - wall time
     - CPU time
     - what sets it
   * - apt-get check and CMake build (``-j`` nproc)
     - 58 s
     - not recorded
     - the packages were already installed on this machine; a fresh machine adds their download
   * - pyibis-ami into build/venv-ibis (``make venv-ibis``)
     - 43 s
     - not recorded
     - the download from PyPI
   * - unit tests (243 ctest cases), beside the next two stages
     - 36 s of ctest, not on the critical path
     - about 36 s (FlowHand runs ngspice for about 33 s)
     - FlowHand.MeasuresMatchTheWaveform
   * - extraction
     - 37 s
     - about 37 s
     - Magic on one cell
   * - characterisation, three processes side by side
     - 606 s
     - at most 2 x 1818 s = 3636 s (two workers a corner over each corner's wall)
     - tt: 576 simulated ns in 7 decks, ss: 537 ns in 7 decks, cold: 495 ns in 7 decks, each as a probe stage and one pass
   * - cached second run, beside signoff
     - a few seconds
     - a few seconds
     - netlist preparation and 21 cache hits
   * - our own checks, beside signoff
     - 958 s
     - at most 2 x 958 s = 1916 s
     - three unseen-point decks and three stand-in decks of 163 simulated ns, at nice 10 beside signoff and the hand runs
   * - signoff
     - 2296 s
     - 8705 s user and 17 s system (bash's ``time`` over signoff and its children)
     - its logic run at cold (2290 s)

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
     - 688
   * - arcs, ss
     - 320.8
     - 677
   * - arcs, cold
     - 181.6
     - 735
   * - logic, tt
     - 1766.7
     - 2147
   * - logic, ss
     - 2388.0
     - 2191
   * - logic, cold
     - 1289.7
     - 2290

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

The critical path is the build and the pyibis-ami download (1.7 minutes), the extraction and characterisation (10.7 minutes) and then signoff's longest logic run (38 minutes), so about 9 minutes are left on it. During signoff's run about 8 x 2296 - 8722 - 1916 = 7700 core-seconds of the machine are free (about 128 core-minutes), which parts that signoff does not read can use, at a lower priority, without lengthening CI. Parts that signoff reads must be built before it starts, and so add to the characterisation stage.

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
   * - IBIS tables and playback at tt, ss and ff_3v6
     - beside signoff
     - 60 core-minutes. Measured for the tables alone (``ixems ibis`` on cells/sample_ibis.toml, run by hand with four workers beside the full tt run): the 17 decks of the first stage took 20 s to 150 s each, about 20 core-minutes in all, but the I-V sweeps take gmin stepping at every point and the driven-high sweep at tt took about 21 minutes, so the second stage needs about three core-hours. The model stays out of CI until the sweeps converge without stepping (doc/ibis.rst, signoff/pending ixems:ibis:ci)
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

The CPU time of the last run was about 14,500 core-seconds (signoff 8,720, characterisation at most 3,640, our checks at most 1,920, the rest under 300). On two cores that is at least 2 hours, and signoff alone, with six ngspice runs sharing two cores, would take about 78 minutes. CI on a two-core machine would therefore miss the 60 minutes by far; the budget above holds only for the 8-core machine.
