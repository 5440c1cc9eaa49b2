Reports
=======

``ixems report`` reads the files that a run wrote and writes build/report: report.md with the error histograms, one SVG a class and corner beside it, and runs.md and runs.json, which account for every deck the run planned or added. It never reads a table in memory. ``make check`` runs it once every other figure file is written, as an item of its own, and ``make characterise`` runs it after the check. tools/results_report.py copies the histograms as text and the runs totals into results/report.md.

Point errors
------------

Each check that compares points writes them beside its summary figure. A figure in build/check/*.json or build/icem/STEM.figures.json may carry a subject (model, corner, item, table class and source) and a list of points, each with its signed error, the limit that applies at that point, the unit of both and its coordinates. The printed lines, the values and the PASS or FAIL of every figure are as they were, so signoff and CI read them unchanged. The Liberty builder adds its own points to build/lib/CORNER/arcs.json: every refinement centre with its error against the refinement threshold, the table classes that the arc measures, and, for an arc that the kit screen left out, the kit points that kept it out.

.. list-table::
   :header-rows: 1
   :widths: 14 22 30 34

   * - model
     - source
     - written by
     - limit at each point
   * - Liberty
     - kit points
     - the kit median of ``ixems check`` (kit_median.json), or the kit screen of ``ixems characterise`` for an arc it left out (arcs.json)
     - 10% of the kit's value (25% on a plain netlist), the limit of the median
   * - Liberty
     - unseen points
     - ``ixems check`` (unseen.json)
     - 5% of the direct run or 2 ps
   * - Liberty
     - refinement centres
     - ``ixems characterise`` (arcs.json)
     - 2.5% of the direct run or 1 ps, the threshold that adds a row or column
   * - IBIS
     - playback crossings and I-V points
     - ``ixems playback`` (playback.CORNER.json)
     - 5% of the transistor's time or 2 ps; 5% of the transistor's current or 0.5 mA
   * - IBIS
     - read back
     - ``ixems ibis`` (ibis.json)
     - 2% of VDDIO for the rising waveform, the I-V limit for the pull-down
   * - ICEM
     - supply-network sweep, complex and magnitude
     - ``ixems icem`` (STEM.figures.json)
     - 10% of \|Z\| at every swept point
   * - ICEM
     - de-embedded current
     - ``ixems icem`` (STEM.figures.json)
     - 5% of the probe's peak at every sample

The IBIS classes are the tables. Crossings and the rising read-back go to the waveforms, the high state's DC points to [Pullup], the low state's to [Pulldown], and the tri-stated points to [GND Clamp] below VDDIO and to [POWER Clamp] from VDDIO up. An ICEM class is a supply pair in one driver state, or the internal current of one de-embedding. The generated networks' R, L and C are single values, not swept points, and have no histogram.

Histograms
----------

report.md has one section a model and corner, and in it one histogram a table class, each source as its own series. A point is binned by its error over its own limit, in bins of 0.1 from -3 to +3 with an underflow and an overflow bin. A bin holds its lower edge and not its upper one. This puts the ff transition misses near +2.2 and an I-V point at its own 5% or 0.5 mA on one axis (design review R31). Each series gives its count, its median and its worst point in units of the limit, the worst point's coordinates and its error in its own unit. Of two points of equal magnitude the positive one is the worst, so that the order of the points does not matter. The table lists each filled bin with the underflow and overflow, and the SVG draws the same bars with the limit marked at -1 and +1.

A source with no point for an arc, model or pair says why, from the failed or not-applicable figure that stands for it (a kit median at a corner without a kit library, a direct run that failed) or from the arcs record (left out for the kit median before its unseen points, not built with its reason). A Liberty series with neither fails the report. An IBIS or ICEM source that no figure of a corner holds is marked as not in the sample there, as the read-back at the min and max columns is.

A figure file that is missing, empty or garbled fails the report with its name, and with its line where it has one (a line that does not parse, a NaN where a number belongs). The files read are every JSON file of build/check, every STEM.figures.json of build/icem and every arcs.json of build/lib, and the files that each command's record of runs says it wrote or must write (a check's four files, a playback column's file, a corner's arcs record), so that a command that stopped early shows as a missing file and never as an empty histogram.

Runs
----

Every command that runs decks keeps its record in build/runs, one file a process named by the command, the corner and the sample's stem (characterise.tt.sample_ci.json), so that the processes that ``make check`` runs side by side never share a file. The pool adds each deck as it finishes, with the state of each of its points, its cost in simulated ns and the wall and CPU seconds of its ngspice run, and the record is written again at the end of each pool run and once more with the command's exit status. The CPU seconds are the user and system time of the ngspice process that wait4 returns, so they are measured for each deck. With a launcher prefix they are the launcher's own. ``ixems plan`` writes the sample's plan there too (plan.sample_ci.json), every deck with its points.

A point is simulated, taken from the cache, failed with ngspice's message or the measure or settle check that failed, or not run with its reason. A deck that walks several loads can hold a failed point beside simulated ones (design review R30), since a point whose own measures all came counts as simulated whatever its deck's other points did. Decks that a command adds after planning carry their origin: a refinement pass, the side-pin probe, an Rm rerun. A command records as not run what it leaves out: the unseen decks of an arc left out for the kit median or missing from its library, the unseen decks of an arc whose saved start failed, the unseen points that refinement moved, the second IBIS stage after a failed power-up, and every deck of a pool run over ``--max-decks``.

runs.md counts each point once, in the state of the first command that ran it, and lists the points that later commands met again (a check's saved starts, the cached second characterisation, the IBIS file written from the cache) apart from the totals. A planned point that no command met is not run, with its reason taken from the arcs records where they give one: a corner that no command of the build ran, an arc left out or failed before that stage, a cell with no built arc for its pin capacitance. A planned point with no such reason, a point that one deck lists twice and a command that did not reach its end fail the report. The totals give, for each state, the points, the decks that hold them, the simulated ns and the CPU and wall seconds, each deck's figures shared equally among its points.
