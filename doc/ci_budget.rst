CI budget
=========

CI must end within 60 minutes, and every library that it writes is signed off by the one ``signoff run`` of ``make check``. The figures below come from the clean-clone run of commit 7cd1004: ``.ci/run`` on a fresh clone beside a read-only copy of the shared folder, with an empty HOME and a fresh IXEMS_CACHE, on the 8-core machine with nothing else running. It took 1661 s (27.7 minutes) and ended with ``426 passed, 1 failed``: the OpenSTA check of the mapped design still expected no path from OE_N where the cold library now holds the disable arc, which the commit after it corrects without changing any stage's work. Two runs before it were slower because other runs shared the machine: the run at 2862bdd, with the enable and disable arcs at cold on a walking enable deck, took 2689 s, and the run at 000e96c, with the enable deck's transient an edge, 3788 s, of which its cold characterisation took 2772 s of wall time and 6590 s of CPU time against 3405 s at 2862bdd. The run at ddcec50, before this change, took 1830 s.

How make check is arranged
--------------------------

Only the command itself is built before the flow starts. The extraction follows, and then the unit tests are built and run in the background, since one of them simulates a point on the extraction. Each corner of the CI sample is characterised by its own ``ixems characterise --corner`` process, side by side: tt and ss on two workers each, and cold, which holds the OUT to PAD and disable arcs and the input pins' capacitance, on four. The IBIS models start at the same time: one ``ixems ibis --corner`` process a column (tt, ss and ff_3v6 of the main file, cold of the -55 C file) with two workers each at ``nice 10``, then one ``ixems ibis`` a file that finds every deck in the cache and writes it, then one ``ixems playback --corner`` process a column, and then the second parser on both files. signoff reads nothing that the IBIS models write. ``signoff run`` starts as soon as every library is written, and the cached second run, our own checks, the kit point and the Yosys mapping with its OpenSTA timing run beside it at ``nice 10``. Nothing after the start of signoff rewrites a file that signoff reads.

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
     - 52 s
     - about 280 s (a build of the command alone at eight jobs took 267 s of user time outside CI)
     - the packages were already installed on this machine; a fresh machine adds their download
   * - extraction
     - 22 s
     - about 22 s
     - Magic on one cell
   * - characterisation, three processes side by side
     - 553 s (tt 430 s, ss 397 s, cold 553 s)
     - 2896 s (tt 744 s, ss 642 s, cold 1509 s)
     - 11 decks at tt and ss; at cold 18 decks of the OUT to PAD and disable arcs, then the pin capacitance deck of 135 ns alone
   * - unit tests (built and run by ctest), beside the characterisation
     - 484 s, not on the critical path
     - 466 s
     - the test build at two jobs, then FlowMerge.OnePointAgreesWithTheUnmergedNetlist and FlowDisable.ReleaseAgreesWithASecondRunThroughTenOhm (each two decks on the extraction) and the ngspice cases of the IBIS playback
   * - IBIS models: four column processes, two writers, four playback processes, beside the characterisation and signoff
     - 865 s, ended 9 minutes before signoff's faults check began
     - 2344 s
     - 58 decks at nice 10 (the read-back's edge and operating point added at tt and cold), and the transistor deck of 65 to 112 simulated ns into the unseen load at each column
   * - cached second run, beside signoff
     - a few seconds
     - a few seconds
     - netlist preparation and cache hits only
   * - our own checks, beside signoff
     - 342 s
     - 448 s
     - the unseen points of the cold library's two arcs and the logic stand-ins at tt, ss and cold
   * - the kit point, beside our checks
     - 121 s
     - 68 s
     - one deck of about 70 simulated ns at tt
   * - Yosys mapping of gpio_loop and its OpenSTA timing, beside signoff
     - 2 s
     - 2 s
     - one small design
   * - signoff
     - 1033 s
     - 2005 s
     - its logic run at cold (904 s), then its faults check (128 s)

The critical path is the build (52 s), the extraction (22 s), the characterisation (553 s) and signoff (1033 s), 1660 s in all, so about 32 minutes are left under the 60. At ddcec50 the same path took 1828 s: the characterisation 507 s and signoff 1235 s. The cold process now holds the disable arc and the pin capacitance deck on four workers where it held the OUT to PAD arc alone on two, and signoff's faults check lost the enable-sense fault again with the enable arc.

signoff's runs
--------------

signoff starts one ngspice run a check and corner, and its faults check after them. ``python3 tools/signoff_times.py build/signoff/pads`` reads their start and wall times from its logs after each run of ``make check``.

.. list-table::
   :header-rows: 1

   * - run
     - simulated ns
     - wall s
   * - arcs, cold
     - 336.8
     - 642
   * - logic, cold
     - 1200.3
     - 904
   * - faults: the clean copies' commands (``make playback CORNER=tt`` and ``make kit-point``), side by side, from 11:14:27
     - cache hits only
     - 56 and 55
   * - faults: the three copies, side by side, from 11:15:22
     - the doubled-length copy's kit-point deck; the IBIS copies' behavioural decks
     - 70 (doubled length), 8 and 6 (the IBIS copies)

The arcs run simulates twice the nanoseconds it did at ddcec50 (336.8 ns against 165.0 ns) and judges 12 items against 8, the capacitance of the four signal pins that the library now writes among them; it stays shorter than the logic run. The swapped V-t fault's copy now stops at the read-back figure of ``ixems ibis``, before its playback, and takes 6 s. tt and ss are not run, because no library is written there.

The IBIS models ended at 11:05:04 UTC and signoff's faults check began at 11:14:27, so every IBIS deck that the fault copies need was in the cache before they started (the design review, R22).

What sets signoff's logic step
------------------------------

signoff's logic check walks 61 sampled input vectors, 87 steps with the second steps that pull a floating PAD. The step is the largest, over the library's arcs and both edges, of four cell delays plus five transitions, at the table's first input transition and the logic check's 2 fF load. With the load axis from 0.01 pF, 2 fF lies 8 fF below the table's first column, where it lay 1.18 pF below it before. At cold our table gives 4 x 2.333 ns + 5 x 0.893 ns = 13.8 ns for the rising edge, against 14.8 ns on the earlier axis, and the run simulated 1.20 us against 1.29 us. The step follows the pad's own delays, so it grows when an arc with longer delays joins the library.

Two cores
---------

The stages' CPU times add up to about 8,600 core-seconds: the characterisation 2,896, the IBIS models 2,344, signoff 2,005, our checks and the kit point 516, the unit tests 466 and the build and extraction about 300. Spread over two cores that is about 72 minutes, over the limit. The critical path alone on two cores is shorter: the characterisation's 2,896 core-seconds take about 24 minutes there, and signoff's longest run, one core for 904 s, about 15 minutes more, but the IBIS models would then queue behind them. A two-core machine therefore needs a smaller IBIS sample in CI first, such as the playback of the typ column alone (the run at d98d794 spent 1,455 core-seconds on the IBIS model), never a skipped check.

Allowance of the parts still to come
------------------------------------

About 32 minutes are left on the critical path. Parts that signoff does not read can use the processors that stand idle beside signoff, which now runs two ngspice processes, as long as they end before its faults check. Parts that signoff reads must be built before it starts, and so add to the characterisation stage; a fault adds to the faults check.

.. list-table::
   :header-rows: 1

   * - part
     - where it runs
     - cost and allowance
   * - enable arc at cold and its sense fault
     - in the cold process; signoff's arcs check simulates it
     - measured, not in CI: with a transient for each edge, which signoff's check needs, the cold process took 6590 s of CPU against 3405 s with the walking deck (runs at 000e96c and 2862bdd, both on a shared machine), about 3200 core-seconds for the arc; on four workers that would put the characterisation near 20 minutes and the critical path near 40. A cheaper start for each transient comes first (signoff/pending, ixems:liberty:enable)
   * - PAD to IN arc at tt, !IB_MODE_SEL & !VTRIP_SEL
     - in the tt process; signoff does not simulate it, so its unseen points are ours
     - not in CI: at tt it misses the kit's transition medians and is left out, and its two passes simulated 1,126 ns outside CI (about 1,240 core-seconds by the cell's rate), which on the tt process's two workers would make tt the longest corner by about 8 minutes
   * - the slow IBIS model
     - beside signoff
     - not in CI: its decks would about double the IBIS models' core-seconds (signoff/pending, ixems:ibis:slow_model)
   * - ICEM supply-network fit (the generated networks and the GPIO pair at tt)
     - a process of its own at ``nice 10``, started beside the characterisation
     - in CI from 8c9f192: 106 s of CPU (101 s user and 5 s system), 724 s of wall time behind the corners and the IBIS columns, on a machine that also built and tested other work, off the critical path; two power-up records, two AC sweeps of the extraction and six sweeps of small networks
   * - ICEM de-embedding (two pads at tt)
     - beside signoff
     - 40 core-minutes
   * - timed paths
     - beside signoff
     - 10 core-minutes; the Yosys mapping and its OpenSTA run take 2 s
   * - xres4v2 at tt
     - a process of its own beside the corners, with its own library and signoff configuration (the design review, R23)
     - 8 minutes on the critical path by the earlier estimate, to be measured by the probe that the design review asks for
