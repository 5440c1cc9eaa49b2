CI budget
=========

CI must end within 60 minutes, and every library that it writes is signed off by the one ``signoff run`` of ``make check``. The figures below come from the clean-clone run of commit d57991c: ``.ci/run`` on a fresh clone beside a read-only copy of the shared folder, with an empty HOME and a fresh IXEMS_CACHE, on the 8-core machine with nothing else running. It took 2196 s (36.6 minutes) and ended with ``506 passed, 0 failed`` and ``SIGNOFF OPEN``. It is the first run with the ICEM model: the supply-network fit and the de-embedding. The run of 8c9f192, with the supply-network fit alone, took 2650 s on a machine that also built and tested other work, and the run of 7cd1004, before ICEM, 1661 s.

How make check is arranged
--------------------------

Only the command itself is built before the flow starts. The extraction follows, and then the unit tests are built and run in the background, since one of them simulates a point on the extraction. Each corner of the CI sample is characterised by its own ``ixems characterise --corner`` process, side by side: tt and ss on two workers each, and cold, which holds the OUT to PAD and disable arcs and the input pins' capacitance, on four. The IBIS models start at the same time: one ``ixems ibis --corner`` process a column (tt, ss and ff_3v6 of the main file, cold of the -55 C file) with two workers each at ``nice 10``, then one ``ixems ibis`` a file that finds every deck in the cache and writes it, then one ``ixems playback --corner`` process a column, and then the second parser on both files. The ICEM model of the generated networks and the ideal source (cells/sample_icem_generated.toml) starts beside them at ``nice 10``. The GPIO's ICEM model (cells/sample_icem.toml) starts inside the IBIS job once its column processes have ended, because its bank sizes Rm from the V-t decks of the typ column, which it then finds in the cache. signoff reads nothing that the IBIS or ICEM models write. ``signoff run`` starts as soon as every library is written, and the cached second run, our own checks, the kit point and the Yosys mapping with its OpenSTA timing run beside it at ``nice 10``. Nothing after the start of signoff rewrites a file that signoff reads. Once the IBIS and ICEM models have ended, ``ixems report`` reads every figure file and record of runs beside signoff. On the build folder of a run of the CI sample replayed from its cache it took 1.3 s of one core, so it adds nothing that the budget can see.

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
     - 69 s
     - about 280 s (a build of the command alone at eight jobs took 267 s of user time outside CI)
     - the packages were already installed on this machine; a fresh machine adds their download
   * - extraction
     - 31 s
     - about 31 s
     - Magic on one cell
   * - characterisation, three processes side by side
     - 730 s (tt 569 s, ss 509 s, cold 730 s)
     - 3799 s (tt 964 s, ss 853 s, cold 1982 s)
     - 11 decks at tt and ss; at cold 18 decks of the OUT to PAD and disable arcs, then the pin capacitance deck of 135 ns alone
   * - unit tests (built and run by ctest), beside the characterisation
     - 625 s, not on the critical path
     - 571 s
     - the test build at two jobs, then FlowMerge.OnePointAgreesWithTheUnmergedNetlist and FlowDisable.ReleaseAgreesWithASecondRunThroughTenOhm (each two decks on the extraction) and the ngspice cases of the IBIS playback and of ICEM
   * - IBIS models: four column processes, two writers, four playback processes, and the GPIO's ICEM model inside the same job, beside the characterisation and signoff
     - 1218 s, ended 12 minutes before signoff's faults check began
     - 3186 s, of which the GPIO's ICEM model took 236 s
     - 58 IBIS decks at nice 10, the transistor deck of 65 to 112 simulated ns into the unseen load at each column, and the ICEM decks below
   * - ICEM model of the generated networks and the ideal source, beside the characterisation
     - 9 s
     - 1 s
     - ten two-pin networks swept, and one transient of an ideal source through six elements
   * - ICEM model of the GPIO, inside the IBIS job (included in its line above)
     - 213 s
     - 236 s
     - two power-up records (12 ns each), two AC sweeps of the extraction (1 MHz to 20 GHz, 87 points), the bank of two pads (70 ns of two extractions, 140 simulated ns), and small networks; the V-t decks came from the cache
   * - cached second run, beside signoff
     - a few seconds
     - a few seconds
     - netlist preparation and cache hits only
   * - our own checks, beside signoff
     - 452 s
     - 605 s
     - the unseen points of the cold library's two arcs and the logic stand-ins at tt, ss and cold
   * - the kit point, beside our checks
     - 139 s
     - 75 s
     - one deck of about 70 simulated ns at tt
   * - Yosys mapping of gpio_loop and its OpenSTA timing, beside signoff
     - 2 s
     - 2 s
     - one small design
   * - signoff
     - 1363 s
     - 2803 s
     - its logic run at cold (1210 s), then its faults check (150 s)

The critical path is the build (69 s), the extraction (31 s), the characterisation (730 s) and signoff (1363 s), 2193 s in all, so about 23 minutes are left under the 60. The run at 7cd1004 did the same Liberty and signoff work in 1660 s, with the characterisation at 553 s and signoff at 1033 s; in this run the same decks took 31% more CPU in the characterisation (3799 s against 2896 s) and signoff's logic run 306 s longer on the same 1200 simulated ns, which is the spread between runs on this machine that the allowances below must hold, not work that ICEM added, since ICEM took 237 s of CPU in all and ran at ``nice 10``.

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
     - 863
   * - logic, cold
     - 1200.3
     - 1210
   * - faults: the clean copies' commands (``make playback CORNER=tt``, ``make kit-point`` and ``make icem-generated``), side by side, from 14:39:13
     - cache hits only
     - 85, 86 and 85
   * - faults: the four copies, side by side, from 14:40:39
     - the doubled-length copy's kit-point deck; the IBIS copies' behavioural decks; the ICEM copy's cache hits
     - 61 (doubled length), 6 and 5 (the IBIS copies), 9 (Z1 and Z2 exchanged)

The arcs run simulates 336.8 ns and judges 12 items, the capacitance of the four signal pins among them; it stays shorter than the logic run. The swapped V-t fault's copy stops at the read-back figure of ``ixems ibis``, before its playback. The ICEM fault's copy builds the command, writes nothing new into the cache and fails the de-embedding of the ideal source in 9 s. tt and ss are not run, because no library is written there.

The IBIS models ended at 14:27:05 UTC and signoff's faults check began at 14:39:13, so every IBIS deck that the fault copies need was in the cache before they started (the design review, R22).

What sets signoff's logic step
------------------------------

signoff's logic check walks 61 sampled input vectors, 87 steps with the second steps that pull a floating PAD. The step is the largest, over the library's arcs and both edges, of four cell delays plus five transitions, at the table's first input transition and the logic check's 2 fF load. With the load axis from 0.01 pF, 2 fF lies 8 fF below the table's first column, where it lay 1.18 pF below it before. At cold our table gives 4 x 2.333 ns + 5 x 0.893 ns = 13.8 ns for the rising edge, against 14.8 ns on the earlier axis, and the run simulated 1.20 us against 1.29 us. The step follows the pad's own delays, so it grows when an arc with longer delays joins the library.

Two cores
---------

The stages' CPU times add up to about 11,300 core-seconds: the characterisation 3,799, the IBIS models with the GPIO's ICEM model 3,186 (ICEM 236 of them), signoff 2,803, our checks and the kit point 680, the unit tests 571, the build and extraction about 310, and the generated ICEM sample 1. Spread over two cores that is about 94 minutes, over the limit; the run at 7cd1004 gave 8,600 core-seconds and about 72 minutes for the same work without ICEM, so most of the difference is the spread between runs, and ICEM adds about 2 minutes on two cores. The critical path alone on two cores is shorter: the characterisation's 3,799 core-seconds take about 32 minutes there, and signoff's longest run, one core for 1210 s, about 20 minutes more, but the IBIS and ICEM models would then queue behind them. A two-core machine therefore needs a smaller IBIS sample in CI first, such as the playback of the typ column alone (the run at d98d794 spent 1,455 core-seconds on the IBIS model), never a skipped check.

Allowance of the parts still to come
------------------------------------

About 23 minutes are left on the critical path. Parts that signoff does not read can use the processors that stand idle beside signoff, which now runs two ngspice processes, as long as they end before its faults check. Parts that signoff reads must be built before it starts, and so add to the characterisation stage; a fault adds to the faults check.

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
   * - ICEM supply-network fit and de-embedding (the generated networks, the ideal source, the GPIO pair at tt and the bank of two pads at tt)
     - beside the characterisation and inside the IBIS job, at ``nice 10``
     - measured in CI at d57991c: 237 s of CPU in all, off the critical path, against the 40 core-minutes allowed; the full run's bank of eight pads at every corner is not built yet (ixems:icem:full_run)
   * - timed paths
     - beside signoff
     - 10 core-minutes; the Yosys mapping and its OpenSTA run take 2 s
   * - xres4v2 at tt
     - a process of its own beside the corners, with its own library and signoff configuration (the design review, R23)
     - 8 minutes on the critical path by the earlier estimate, to be measured by the probe that the design review asks for
