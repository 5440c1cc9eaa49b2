Liberty characterisation of the pads
====================================

This note covers how the OUT to PAD, enable and disable tables of sky130_fd_io__top_gpiov2 and the capacitance of its input pins are made and judged. It gives the reasons for three choices that a reader of the specification would not expect: the netlist is an extraction of the kit's layout, the kit's tables are read at our load plus the kit's own PAD capacitance, and the ngspice options are looser in one respect than signoff's.

Flow
----

``make extract`` writes the layout-match schematic (``ixems lvs-schematic``) and runs ``signoff extract signoff/extract.toml CELL``, which extracts the kit's GDS with Magic (C only) and writes build/extracted/CELL.spice. ``ixems characterise`` applies netlist/substitutions.toml to that file, merges its parallel transistors (below) and writes build/netlist/CELL.spice, which is also the ``netlist`` that signoff simulates. It then fills decks/arc.sp for every point of the sample's grid and runs the decks through the pool and the cache.

Each load is one transient. The power-up pins rise at 1 ns and 2 ns, and the input then walks every input transition of that load in turn: it rises, falls once the output has settled, and rises again for the next transition. The four measures of each point (cell_rise, cell_fall, rise_transition, fall_transition) are taken at the thresholds of the kit's Liberty header, on each pin's own rail (OUT on VCCHIB, PAD on VDDIO). The input is a straight ramp whose 20% to 80% time is the table's input transition. Loading the models and the netlist is paid once a deck, and the power-up once a load, where the first release paid both for every point.

The stages of every arc and corner in one process share each pool run: the first-pass grids of all corners run together, then all their centres, and so on. ``make check`` goes one step further and runs each corner as its own ``ixems characterise --corner`` process with its own two workers, side by side, because the corners share nothing but the cache.

Edge timing and the settle check
--------------------------------

Each input edge waits for the output to settle from the one before. The wait is the input ramp plus ``pace`` times (6 ns + 0.3 ns a pF of load), and the first edge of a load comes at 10 ns plus ``pace`` times 0.1 ns a pF, so that a large load has discharged from the level that the power-up leaves on PAD (about 0.76 V) before it starts. ``pace`` is a column of corners/sky130.toml (1 at tt, 1.5 at ss, 0.8 at ff and at the cold corner). It is set so that the slowest edge of a corner uses about three quarters of its wait, which every run measures again, as below.

Every point checks its output just before each of its input edges and at its end (the next point's first edge, or the stop). A point whose output is not within 2% of the swing of the rail it should sit on fails, with the voltages in its reason, and is left out like any other failed point. Each point also measures how long each edge took to settle, and ``ixems characterise`` prints the settle share, the largest part of a wait that an edge used; results/report.md gives it for each corner. A pace that is too small therefore shows as a failed point and never as a value taken from a moving output.

The first release placed every edge a fixed 5 ns plus the ramp plus 0.3 ns a pF after the one before and the first edge at 10 ns, which was set at tt. At ss the fall edge at 0.01 ns and 1.18 pF came while PAD was still rising, and at 90.3 pF and 551 pF the first edge came while PAD was still at about 0.7 V, so those entries were measured from the wrong level or not at all.

Saved starts of the enable and disable arcs
-------------------------------------------

The enable and disable arcs start every edge from a saved operating point of that edge's static levels, as a characteriser starts an arc from the DC state of its initial vector. Before its edge decks run, an arc's levels get three decks of their own:

- a power-up record, which raises ENABLE_H and HLD_H_N with each direction's static levels in turn and reads the latch nodes of the cell list after 12 ns;
- an operating point of each direction, with the power-up pins at their levels, the latch nodes as ``.nodeset`` from the record, and ``print all``, from which every node of the prepared netlist, PAD and the open pins is saved (about 890 nodes);
- the edge decks, one a direction, which give every saved node back as ``.ic`` and run each point in a transient of its own.

With ``.ic`` on every node and no ``uic``, ngspice holds the nodes at the saved values while it solves the transient's operating point, which then takes a few iterations, and releases them for the transient. The nodes that a source drives get no ``.ic``, since KLU refuses one on a node without a diagonal entry (the tie's control node). ``uic`` is not used: it starts the capacitors on the supply nodes from 0 V, and a falling enable edge started that way came out 0.8% slower in cell_fall and 6% in fall_transition. An operating point deck fails when a node of the netlist is missing from its output, or when a latch node lies more than 10% of the swing from its recorded level, and an edge deck cannot be written from a state that lacks a node. The rise direction is an edge of PAD rising (enable) or the release of a low PAD (disable, 0 to Z), and the fall direction the other; the two point decks of one set of points are read as one. The state decks of each set of side levels are solved once a stage for all the requests that need them, and a side probe at the mode's own level shares its state decks, by their text, with the grid.

A shared start serves one direction only (the design review, R27): from the rising state PAD is low, and a falling edge must start high.

The enable arc
--------------

The three_state_enable arc from OE_N (decks/enable.sp) drives PAD high with OUT high and low with OUT low, each edge from the saved operating point with the driver off (OE_N high), as after a long disable in a design. PAD is tied through 1 ohm to the rail opposite the coming level, and the tie opens 0.5 ns before OE_N falls, so during the edge only the holder, 10 kohm to that rail, stays on PAD, which costs the driven level 0.33 mA (about 0.5% of the swing at tt, inside the settle band). Before a falling edge the holder sits 1 mV below VDDIO. With PAD exactly at VDDIO, ngspice kept its steps at a few picoseconds with about 20 Newton iterations each while nothing moved, some junction at PAD being at zero bias: the quiet 0.9 ns before an edge at cold took 2823 iterations at 3.6 V and 133 at 3.599 V. OE_N falls 0.6 ns after the start: with the edge at 1.5 ns a falling edge at cold took 66.6 s of one core, half of it in that quiet time, and 16.7 s with the edge at 0.6 ns, which moved cell_fall by 0.08% (variants of one deck of ``ixems characterise`` on the code of commit 73367c6, run outside the pool, PAD at VDDIO). Each edge must settle within its wait (the OUT to PAD wait) or the point fails. The measures, thresholds and settle checks are those of the OUT to PAD decks, with OE_N's falling threshold as the start of both delays.

Earlier decks started each edge in other ways. A walk of enables and disables in one transient left the driver's slow gate nodes partly charged, and signoff's arcs check at cold, in the clean-clone run at 2862bdd, found one fall_transition 6.8% slower than our table (798.6 ps against 744.4 ps at 0.569 ns and 0.594 pF). A transient of its own for each edge, each with its own operating point and power-up, passed signoff's arcs check at cold (clean-clone run at 000e96c), but the cold characterisation took 6590 s of CPU there against 3405 s without the enable arc, so the arc left CI. The saved start keeps one transient an edge and pays two operating points a set of levels instead of one an edge.

The ctest case FlowSavedStartRun.SharedStartAgreesWithAFreshOperatingPoint runs one point (0.01 ns, 0.01 pF) on the extraction at cold both from the shared start and with each transient solving its own operating point from the record's latch levels (limit 0.5%), and a falling edge from the rising state, whose pre-edge check must fail. On the code of commit 2d2142c the two starts gave the same cell_rise (2.37823 ns), rise_transition (0.937159 ns), cell_fall (2.79339 ns) and fall_transition (0.733635 ns) to the last printed digit, and the falling edge from the rising state found PAD at 3.32 V at its edge, outside 0.072 V of the 3.6 V rail, so it failed its settle check.

Three refinement passes at cold reached 0.01, 0.3825, 0.755, 1.1275 and 1.5 ns by 0.01, 1.18, 2.35, 5.37, 8.40 and 14.46 pF from 0.01, 0.755 and 1.5 ns by 0.01, 2.35 and 14.46 pF, with every centre within 1.49% (``ixems characterise`` of that arc alone on the code of commit 2d2142c). The clean-clone run at c3259a4 held the whole grid in CI: its unseen points held within 1.40% (cell_rise), 0.49% (cell_fall), 1.37% (rise_transition) and 0.62% (fall_transition), signoff's arcs check passed all 20 items of the cold library, the enable arc's among them, and its faults check caught the enable-sense fault (the Liberty writer giving the arc positive_unate, which signoff's liberty check fails on the copy's libraries). CI holds the whole grid. On its loads up to 2.35 pF alone, which the clean-clone run at c9c8a39 tried to save time, the PAD pin's max_capacitance became 2.35 pF and OpenSTA flagged the 5 pF load that the mapped design puts on PAD; the full sample holds the arc to 550 pF. The arc is not run at tt or ss with the saved start; with the walking deck it missed the kit's tt medians (fall_transition 16.7%, signoff/pending, ixems:liberty:enable).

The disable arc
---------------

The three_state_disable arc from OE_N (decks/disable.sp) measures the driver letting go of PAD. A voltage source holds PAD a tenth of the swing inside the rail that the driver drives it to (0.33 V with OUT low and 2.97 V with OUT high at tt), so the driver's whole current flows into the source, and the delay runs from OE_N's rising threshold to that current falling to the share of its value at the edge that the kit's Liberty header gives as ``zstate_leak_threshold_pct`` (0.1, so 0.1%). ``ixems`` reads the attribute with the other conventions of the header, fails the set-up with its name where it is missing, unparsable or outside 0 to 100, and writes it with its ``define`` into every library, as the kit does. The load stays on PAD beside the source and changes nothing: our tables are the same at every load to the last printed digit, as the kit's are flat to within 3% from 1.1 pF to 551 pF. A resistor pull would measure the load's RC instead (1.76 ns at 15.6 pF against the kit's flat 2.32 ns, the design review, R6). Following Liberty and OpenSTA, cell_rise is the release of a low PAD (0 to Z) and cell_fall that of a high one (1 to Z), and its transition tables are written as zero scalars, as the kit writes them, since a released driver gives PAD no edge of its own (OpenSTA warns of a disable arc without them). Only cell_rise and cell_fall are measured, compared with the kit and held against unseen points.

Each release starts from the saved operating point with the driver on (OE_N low), so the driven current is the DC one, where the earlier deck held the driver on for 30 ns before each release and read it while the pull-up's largest segment was still turning on. OE_N rises 1.5 ns after the start. The settle share that the record and the report give for this arc is the largest release delay over the wait from the release edge to the read of the released current, since PAD itself does not move. A point fails unless its driven current is at least 0.5 mA in the driven sense (the pull-down sinking before 0 to Z, the pull-up sourcing before 1 to Z), moved by at most 2% in the last nanosecond before the edge, and fell below the release share by the end of the ramp plus 4 ns times the corner's pace, less 0.5 ns, after the edge. The ctest cases FlowDisable.* check the measurement on a behavioural driver whose current falls in proportion to OE_N (to 0.1% at 0.499 of the ramp, and a current that falls to 0.09% of its driven value is released while one that stops at 0.11% fails), and hold one point of the extraction at tt against a second run through 0.1 ohm, each transient from its own operating point, whose releases the test computes from the written waveform. On the code of commit 2d2142c the source gave 2.4334 ns (0 to Z) and 2.5213 ns (1 to Z), the 0.1 ohm pull 2.4352 ns and 2.5229 ns, within 0.07% (limit 1.5%), while the two edges lie 3.5% apart, so a swapped edge shows. The earlier second run went through 10 ohm, which at the header's share no longer measures the same release: PAD then moves by 0.28 V as the driver lets go, and the current that charges its 2 pF keeps the pull's current over 0.1% for up to 0.34 ns longer (2.774 ns and 2.682 ns through 10 ohm on the code of commit 73367c6).

The header's share moved the releases later by 0.3 to 0.8 ns. A probe at review on the deck that ``ixems plan --write-decks`` wrote for this arc at tt (0.01 ns, 0.01 pF, INP_DIS low, code of commit 961cf79, the driver held on for 30 ns), with measures added at other shares of the driven current (27.89 mA for 0 to Z, 8.14 mA for 1 to Z), gave:

.. list-table::
   :header-rows: 1

   * - share of the driven current
     - 0 to Z
     - against the kit's 2.301 ns
     - 1 to Z
     - against the kit's 2.278 ns
   * - 10% (the earlier deck)
     - 2.020 ns
     - -12.2%
     - 1.734 ns
     - -23.9%
   * - 1%
     - 2.207 ns
     - -4.0%
     - 2.065 ns
     - -9.4%
   * - 0.1% (the header's)
     - 2.422 ns
     - +5.3%
     - 2.504 ns
     - +9.9%

Both currents fall below 0.01% of their driven value without changing sign. The share is the header's and no other was chosen to fit; with 10% the arc missed the kit's medians at tt (cell_rise 11.7%, cell_fall 21.7%).

With the saved start and the header's share, ``ixems characterise`` and ``ixems check`` of a sample holding only this arc at tt, ss and cold (0.01, 0.755 and 1.5 ns by 0.01 and 14.46 pF, on the code of commit 73367c6) gave:

.. list-table::
   :header-rows: 1

   * - corner
     - worst centre
     - kit median, cell_rise
     - kit median, cell_fall
     - worst unseen point
   * - tt
     - 0.76%
     - 4.93% (largest 5.77%)
     - 9.92% (largest 10.67%)
     - 1.06%
   * - ss
     - 0.66%
     - 3.91% (largest 4.62%)
     - 0.54% (largest 1.73%)
     - 0.54%
   * - cold
     - 1.47%
     - no kit library
     - no kit library
     - 1.52%

The kit medians are taken at the 35 kit points inside our table, limit 10%. At tt and 0.01 ns our releases are 2.433 ns (0 to Z) and 2.521 ns (1 to Z) against the kit's 2.301 ns and 2.278 ns, so the 1 to Z median lies just inside the limit. The arc passes the kit screen at tt and ss, but the cell's library is not written there while its OUT to PAD arc misses (below, and the design review, R28), so it is judged in the library held back for the checks. signoff's arcs check does not simulate three_state_disable tables, so the unseen points are its only check against direct runs.

Libraries without their function arc
------------------------------------

A library is written for a cell at a corner only when the arc of the cell's function is built there, because OpenSTA reads a library without it with no message and then times no path through the cell, and ``write_sdf`` writes no pad delay. The function arc is the arc from the pin that the three-state output's function names to that output (OUT to PAD for gpiov2), read from the kit's pin data. Where it is left out, as at tt and ss, the arcs built beside it are written into build/lib/CORNER/held/CELL.lib, which signoff, OpenSTA and Yosys never read, and ``ixems check`` judges each of them there (its kit medians and unseen points) and requires a row of signoff/pending that names the corner's library (NAME:liberty:CORNER/present), whose reason gives every arc's figures.

Side pins
---------

The ``when`` of each arc keeps the kit's form, which does not name INP_DIS, because OpenSTA drops an arc whose ``when`` is false and an output-only pad runs with INP_DIS high. signoff then simulates both levels of INP_DIS and takes the slower. Our decks hold such a side pin at the level that gives the slower arc at each corner. The first pass runs the grid at the mode's own level (INP_DIS low) and, beside it, one probe point (the smallest input transition and load) at the other level. Where the other level gives the larger sum of cell_rise and cell_fall, the grid is run again at that level. The record (build/lib/CORNER/arcs.json) and results/report.md give the difference of each table class between the two levels.

Corners
-------

The Liberty corners are tt, ss and ff, which have the kit's shipped twins, and the extra cold corner (ff models at -55 C, VDDIO 3.6 V). Of these, only the cold library is written today: tt and ss miss the kit's medians at the small loads (The kit's load convention, below), and ff missed them on the earlier grid. The ff tables were built and missed the kit's ff_n40C_1v95_5v50 medians by more than the limit (cell_rise 10.4%, cell_fall 14.0%, rise_transition 22.2%, fall_transition 22.0% at the kit's 14 points inside our table, in the clean-clone run at 130036b), while their unseen points held within 2.1%, so the method reproduces our own runs there but our runs and the kit's disagree at 5.5 V. No ff library is written, and the corner stands on signoff/pending with these figures. A probe separated part of the gap. Four points of the ff grid (0.01 and 1.5 ns, 1.18 and 15.6 pF, decks written by ``ixems plan --write-decks`` at 7c7907b and run on their own, outside the pool) were run once with the combined models and once with the original micro-binned models of libs.tech/ngspice, and compared with the kit at the same points:

.. list-table::
   :header-rows: 1

   * - table class
     - combined models
     - libs.tech/ngspice models
   * - cell_rise
     - +9.9% to +12.9%
     - -1.0% to +1.0%
   * - cell_fall
     - +15.2% to +17.1%
     - +6.7% to +8.5%
   * - rise_transition
     - +4.5% to +35.3%
     - -6.1% to +19.4%
   * - fall_transition
     - +19.7% to +35.0%
     - +15.3% to +30.3%

The same probe at tt and ss with the libs.tech/ngspice models gave errors of the same size as the combined models of the CI libraries at the same points (within 16% at every point with either set), so the two model sets part mainly at ff. About half of the delay gap at ff follows the model set, but the transitions at the smallest load miss with either set. signoff's arcs check simulates with the combined models, so our tables must be made with them too, and the ff corner stays on the list.

The cold library says in its header and in the comment of its cell that it is extrapolated below the models' -40 C limit, every check figure of that corner says so in its detail, and results/report.md marks the corner. The kit ships no Liberty at -55 C, so the kit median is reported there as not applicable, with that reason, and never as a pass. The unseen points hold at every corner.

The ff corner
-------------

The ff tables miss the kit's whether the kit is read at -40 C (ff_n40C_1v95_5v50) or at 100 C (ff_100C_1v95_5v50), so the temperature is not the cause. The tables below give our OUT to PAD values over the kit's whole external load axis at an input transition of 0.01 ns, against each twin read at our load plus its own PAD capacitance (1.048 pF and 1.041 pF), as ours over the kit's. Ours came from the grid decks of ``ixems plan --write-decks`` of a sample holding only this arc at ff and at the corner ff_hot (the same conditions at 100 C), on the code of commit ea342f7, run by ngspice outside the pool. A grid deck walks the loads of a deck from the power-up, as in CI.

.. list-table:: ff, -40 C
   :header-rows: 1

   * - external load (pF)
     - cell_rise
     - cell_fall
     - rise_transition
     - fall_transition
   * - 0.01
     - 1.05
     - 1.16
     - 1.23
     - 1.46
   * - 0.0617
     - 1.05
     - 1.16
     - 1.23
     - 1.46
   * - 0.380
     - 1.07
     - 1.17
     - 1.27
     - 1.43
   * - 2.345
     - 1.12
     - 1.16
     - 1.42
     - 1.27
   * - 14.46
     - 1.10
     - 1.14
     - 1.04
     - 1.18
   * - 89.19
     - 1.05
     - 1.12
     - 1.06
     - 1.12
   * - 550
     - 1.05
     - 1.03
     - 1.05
     - 0.98

.. list-table:: ff_hot, 100 C
   :header-rows: 1

   * - external load (pF)
     - cell_rise
     - cell_fall
     - rise_transition
     - fall_transition
   * - 0.01
     - 1.06
     - 1.16
     - 1.16
     - 1.39
   * - 0.0617
     - 1.06
     - 1.16
     - 1.17
     - 1.39
   * - 0.380
     - 1.06
     - 1.17
     - 1.19
     - 1.37
   * - 2.345
     - 1.11
     - 1.17
     - 1.30
     - 1.30
   * - 14.46
     - 1.09
     - 1.15
     - 1.03
     - 1.23
   * - 89.19
     - 1.04
     - 1.13
     - 1.05
     - 1.18
   * - 550
     - 1.06
     - 1.07
     - 1.07
     - 1.02

The transitions miss most at the small loads and come within 7% at 89 pF and 550 pF for the rising edge, where the output stage's own drive sets them, so that drive agrees with the kit's. cell_fall stays 12% to 17% slow over the whole axis up to 89 pF at both temperatures, which points at the falling edge's intrinsic delay, the part that the pre-driver sets. The kit's own rise_transition is not smooth at the small loads (0.759, 0.762, 0.771 and 0.759 ns from 1.06 pF to 3.39 pF at -40 C), which sets our ratio's peak at 2.345 pF.

Our pad carries more capacitance than the kit's pin (C_comp 1.957 pF at tt against the kit's 1.048 pF at ff), but that does not explain the gap: read at our load plus 1.957 pF, so that both sides see about the same whole net, the -40 C ratios at 0.01 pF are still 0.96 (cell_rise), 1.08 (cell_fall), 1.22 (rise_transition) and 1.22 (fall_transition).

Each further candidate was run once at the point of the review (0.01 ns, 1.18 pF, -40 C), whose plain run gave cell_rise 2.253 ns, cell_fall 2.223 ns, rise_transition 1.036 ns and fall_transition 0.719 ns (the kit's twin gives 2.02, 1.90, 0.766 and 0.532 ns there):

.. list-table::
   :header-rows: 1

   * - run
     - cell_rise
     - cell_fall
     - rise_transition
     - fall_transition
     - what it shows
   * - largest step 10 ps instead of 50 ps
     - 2.247 ns
     - 2.214 ns
     - 1.039 ns
     - 0.717 ns
     - the step is not the cause (0.4% at most)
   * - signoff's options (trtol 0.15, chgtol 1e-16, abstol 2.64e-10)
     - 2.246 ns
     - 2.213 ns
     - 1.039 ns
     - 0.717 ns
     - the simulator's tolerances are not the cause
   * - VDDA, VSWITCH, ENABLE_VDDA_H, ENABLE_H and HLD_H_N at 3.3 V instead of the 5.5 V rail
     - none
     - none
     - none
     - none
     - PAD stayed at 2.46 V: the pad needs these at the 5.5 V rail, where the kit's voltage_map puts VDDA and VSWITCH and where our decks hold them
   * - the micro-binned models of libs.tech/ngspice in place of the combined ones
     - 2.040 ns
     - 2.025 ns
     - 0.912 ns
     - 0.694 ns
     - the model set moves the delays by about 9% and the transitions by 3% to 12%, but leaves the transitions 19% and 30% above the kit's

These runs are decks of ``ixems plan --write-decks`` at ff on the code of commit ea342f7 with one line changed each, run by ngspice alone. Between tt and ff our decks differ only in the corner file's section, temperature, supplies and pace, and the pace moves only the waits, which the settle check already holds. The junctions at 5.5 V reverse bias are the models' own and cannot be changed without leaving the extraction that signoff simulates.

So no cause of ours was found. The gap follows the model set more than anything we control: with the combined models, which signoff simulates and so our tables must use, the ff tables are 5% to 17% slow in their delays and up to 46% slow in their transitions at small loads, while the drive at large loads agrees. No honest run on these models meets the kit's ff medians, and the corner stays on signoff/pending (pads:liberty:ff/present), which names this section. No limit is widened and no kit number is used as ours.

Refinement
----------

After each pass the builder runs a direct point at the centre of every cell of the grid. Where bilinear interpolation misses the direct value by more than half the limit (2.5% or 1 ps), the cell gains a row, a column or both. The axis is chosen per missed table class from the curvature of the three nearest grid values along each axis: each axis whose estimated midpoint error is at least half the larger one is split. A cell whose four corners are unchanged since it passed is not run again, because its centre error cannot change. There are at most three passes.

The checks then run the unseen points, one third of the way into the first and the last interval of each axis (four points, or two where an axis has two entries), at the side levels and pace that the tables were run at, and assert that none of them is a refinement point.

The committed library
---------------------

results/CORNER/CELL.lib is the library that a timer outside CI reads, so ``ixems check --committed results``, as ``make check`` runs it, judges it against the library that the same run wrote at that corner. It must stand where a library was written and nowhere else; hold the same arcs (pin, related pin, timing type and sense, ``when``), pins, attributes and defines, zstate_leak_threshold_pct among them; give each pin capacitance within 5% of the written one; and give each table of every arc of the sample within the unseen points' limit, 5% or 2 ps, of the same direct runs that judge the written tables. It simulates nothing of its own. A change to the writer, or to a deck that moves a table past that limit, fails ``make check`` until results/ is written again from a clean-clone run (results/README.md names the run). The unit tests CommittedText, CommittedCapacitance and CommittedPresent hold its text, capacitance and presence figures just inside and just past their limits; its tables' figure is that of the unseen points (CheckUnseenWorst); and CommittedCase judges the library of the run at 7cd1004 against one written by the current code (tests/cases/committed), where the text and the disable tables fail.

Why the extracted layout
------------------------

The kit's schematic netlist gives no drain and source areas or perimeters, so the combined models see no junction capacitance, and it holds no wiring. On it, the OUT to PAD medians against the kit's tables at tt were 26.1% (cell_rise), 26.5% (cell_fall), 33.1% (rise_transition) and 14.2% (fall_transition), by ``ixems check`` on the plain netlist with the kit read at the same index. Read at the same external load, as below, each would be larger, because the kit's values rise with load and ours lie below them.

A probe on one point (0.01 ns, 1.18 pF, tt) separated the two causes:

.. list-table::
   :header-rows: 1

   * - netlist
     - cell_rise (ns)
     - cell_fall (ns)
     - rise_transition (ns)
     - PAD capacitance, driver off (pF)
   * - kit schematic
     - 2.281
     - 2.338
     - 0.792
     - 0.606
   * - extracted devices, no wiring capacitance
     - 2.632
     - 2.667
     - 0.869
     - 0.921
   * - extracted layout (C only)
     - 3.642
     - 3.886
     - 1.387
     - 1.962

The kit's own Liberty states 1.117 pF for PAD. The junctions account for about 0.35 ns of the delay and the wiring for about 1.0 ns, so no estimate of diffusion geometry alone closes the gap. The extraction takes about 30 s, and its transients run about 2.2 times slower than the schematic's (175 s against 79 s of one core for a three-point deck). The specification's limit for extracted netlists, a 10% median, applies.

The extractor's match needs 190 edits to the kit's closure (netlist/layout_match.toml, made by tools/layout_match.py). They give 184 metal shorting resistors and the three hold-block shorts the sizes drawn in the layout, give the two ESD devices their drawn width of 5.57 um, and open the end of RI8 that the layout leaves unconnected. None of them changes how the circuit behaves, and the LVS schematic is never simulated.

Parallel transistors
--------------------

Magic writes every finger of a wide transistor as a device of its own, so the extraction of gpiov2 holds 1,799 transistors (and 45 resistors beside 11,237 capacitors), many of them the same device repeated: the pull-up segment between PAD and VDDIO on pu_h_n[3] alone is 18 fingers of W = 5 um and L = 0.6 um. The netlist preparation writes each group of parallel transistors as one line with m = N. A group shares the model, the gate and bulk nodes, the unordered pair of drain and source nodes and every instance parameter except ad, as, pd, ps and m. The merged line carries, on each of its two nodes, the sum of the group's areas and perimeters on that node (weighted by each device's own m) divided by N, so a finger drawn with drain and source the other way round puts its ad on the other node. BSIM4's junction charge and current are linear in area and perimeter, and m scales every current and charge of the device, so the circuit is the same.

Two cases are kept exact by leaving devices apart. BSIM4 subtracts the gate edge from a perimeter and clamps the result at zero, so fingers whose areas differ are summed only where every perimeter is at least the width; otherwise only fingers of one geometry are merged. A device whose drain and source are one node is merged only with devices of its own geometry. The prepared netlist's header gives the count before and after: 1,799 transistors became 961 lines, and the 1,006 device lines of the prepared netlist include the 45 resistors, against 1,844 before. The 112 fingers of the output stage (g5v0d10v5 devices with PAD at their drain or source) are now 17 lines.

The ctest case FlowMerge.OnePointAgreesWithTheUnmergedNetlist runs one OUT to PAD point (0.01 ns, 1.18 pF, tt) on the extraction merged and as drawn, side by side, and holds the four measures to 0.1%. On the code of commit 55e3558 they differed by at most 0.008% (cell_fall 3.87927 ns against 3.87896 ns), and the point took 30.6 s of one core against 45.8 s. A merge that kept the summed areas and perimeters on a line of m = N, N times too much junction, moved the point at 0.01 ns and 0.01 pF from 3.170 ns to 4.762 ns (cell_rise) and from 3.570 ns to 4.928 ns (cell_fall) in a run on the code of that commit, and one that wrote m = 1 in place of m = N gave cell_rise 3.924 ns, and its cell_fall could not be measured within the deck's window, so the case catches either fault many times over.

The CI libraries of the clean-clone run at f361404 (results/ before this change) were built again on the merged netlist, on their own grids, by ``ixems characterise`` of each corner on the code of commit 55e3558. ``python3 tools/table_moves.py`` gave the largest change of any entry per table class:

.. list-table::
   :header-rows: 1

   * - corner (entries)
     - cell_rise
     - cell_fall
     - rise_transition
     - fall_transition
   * - tt (15)
     - 0.0021%
     - 0.0691%
     - 0.0031%
     - 0.0085%
   * - ss (10)
     - 0.0865%
     - 0.0438%
     - 0.0178%
     - 0.0016%
   * - cold (15)
     - 0.0487%
     - 0.1353%
     - 0.0365%
     - 0.0038%

These are the size of the time-step differences of two runs of one circuit, far inside the 5% between points.

The kit's load convention
-------------------------

The kit indexes its PAD tables by the whole net capacitance, its own 1.117 pF pin capacitance included: the power tables of the same arc start at 0.01 pF and end at 550 pF, and the delay tables at 1.12721 pF and 551.117 pF. OpenSTA sums a bidirectional pin's own capacitance into the load of its net (a 5 pF set_load on the kit's gpiov2 gives a load of 6.1172 pF in report_checks). Our library writes no PAD capacitance, so our index is the external load, and the kit median reads the kit's table at our load plus 1.117 pF, which compares the two at one external load, the load that a design puts on the pad.

Writing the PAD capacitance would make our index the whole net capacitance too, and signoff cannot judge such tables: its arcs check drives the index itself as PAD's load. On a probe library at tt whose PAD tables were indexed 2.0 pF higher and whose PAD had a capacitance of 2.0 pF, its deck loaded PAD with 5.46 pF at the index 5.46 pF (``alter cload_pad = 5.46e-12``), where the table means 3.46 pF outside the pin, so every PAD table would be compared with a run about 2 pF heavier. A missed delay or slew cannot stand on signoff/pending for kind models, so the capacitance is left out, and the row ixems:liberty:pad_capacitance gives the reason. The pad's capacitance with the driver off is measured all the same: C_comp of the IBIS model at tt is 1.957 pF by the AC method and 2.010 pF by charge over swing (the note IBIS buffer model), against the kit's 1.117 pF, which leaves out the extraction's wiring.

The kit median is taken at the kit's own grid points that lie inside our table, with our table looked up there by the same bilinear lookup that OpenSTA uses. The kit's table holds data only at its grid points, and its straight line across a coarse interval (16.7 pF to 91.4 pF, say) is off by itself, so our points are never compared with it. Each figure gives the count of kit points compared and the kit index values that fall outside our table. The kit prints its indices to six significant digits, so its index less its pin capacitance can land a few 1e-5 pF past the external load it stands for (15.5797 less 1.117215 is 14.462485, where its power tables give 14.46245); a kit point within 1e-5 of our axis's size past an end counts as inside.

Our load axis is the kit's own external one: the kit's PAD index less its PAD capacitance, which is the index of its power tables at every corner (0.01, 0.0617, 0.380, 2.345, 14.46, 89.19 and 550 pF). The CI grids run from 0.01 pF to 14.46 pF with the columns that refinement added between them, so the kit's five smallest columns lie inside and 35 kit points a class are compared. On the earlier CI grid, 1.18 pF to 15.6 pF, only the kit's 3.46 and 15.58 pF columns were inside (14 points), and signoff's logic step, which reads each table at 2 fF, stood on an extrapolation from 1.18 pF.

With the small loads compared, two table classes miss the 10% limit. At tt our fall_transition lies 13.9% to 14.8% above the kit's at every kit point from 0.01 pF to 2.35 pF (median 14.1% over the 35 points, against 8.0% over the 14 points of the earlier grid), and at ss our rise_transition lies 11% to 13% below the kit's up to 0.38 pF (median 11.9%, against 8.9%). The other classes hold: at tt cell_rise 2.31%, cell_fall 7.29% and rise_transition 2.68%, at ss cell_rise 6.66%, cell_fall 2.87% and fall_transition 1.02%. The unseen points of the same tables held within 1.2% at tt and 1.9% at ss, so the tables reproduce this netlist and the disagreement lies between the netlist and the kit's tables. The misses run opposite ways at the two corners, so no single extra capacitance on PAD explains them, and the cause is open. A probe on the tables alone points the same way. At tt, 0.01 ns and 0.01 pF (our tables from a run on the code of commit 55e3558, the kit's looked up along its external load), our values equal the kit's at an external load 1.58 pF higher for fall_transition and 1.29 pF higher for cell_fall, but only 0.34 pF higher for rise_transition and 0.16 pF for cell_rise. An extra capacitance on PAD would slow both edges alike, so at tt the gap lies mainly on the falling edge, in the pull-down side of the driver.

``ixems characterise`` therefore compares each arc's final tables with the kit's, with the same code as the check, before it writes the library. An arc with a table class over the limit is left out of the library, with its figures in the record (build/lib/CORNER/arcs.json), and a corner with no arc left gets no library at all, because a library whose pad has no arc would leave every path through it untimed without a word. ``ixems check`` then requires the pending list to name each such arc (the corner's row NAME:liberty:CORNER/present, or ixems:liberty:ARC/CORNER where the library holds other arcs) and prints the recorded medians. tt and ss stand on signoff/pending that way, as ff did before them.

Pin capacitance
---------------

Every input pin to which the kit gives a capacitance gets one of ours, nineteen in all: OUT, OE_N, INP_DIS, SLOW, DM[2:0], IB_MODE_SEL, VTRIP_SEL, HLD_H_N, ENABLE_H and the other enables and mode pins. PAD stays out for the reason under the kit's load convention above, and the supplies stay out. One transient a cell and corner (decks/pin_charge.sp) measures them all, so the models load once. After the power-up every pin is held at its level of the tri_state mode, OUT, which that mode leaves free, low, and PAD at 0 V by a source. Each pin in turn then ramps in 0.3 ns to the other rail of its own domain (VCCD, VCCHIB, VDDIO, VDDA or VSWITCH, from the kit's related_power_pin) and back, so a pin held low rises first and a pin held high falls first. ENABLE_H and HLD_H_N come last, because lowering them resets the cell's latches.

The charge of an edge is the integral of the pin source's current over a window from 0.1 ns before the ramp to 3.5 ns times the corner's pace after its end, less the steady current: the mean over the 0.5 ns before the window counts up to the ramp's middle, and the mean over the window's last 0.5 ns from there on, so a DC path through the pin adds nothing, even one that follows the pin's level as a resistor does. The capacitance is that charge over the swing. An edge fails when the charge of the window's last 0.5 ns differs from that of the 0.5 ns before it by more than 5% of the edge's charge, as does a missing measure or a charge of the wrong sense, and ``ixems characterise`` then writes no library at that corner and prints each reason. The library gets the mean of rise and fall as ``capacitance``, and ``rise_capacitance`` and ``fall_capacitance`` as well where the two lie more than 5% of their mean apart. build/lib/CORNER/pin_capacitance.json holds each pin's figures beside the kit's, which at a corner without a kit library are those of the kit's tt library, and results/report.md lists them.

Three choices come from runs. OE_N's current still moves by up to 2 uA for 2 ns after its fall at cold, and for longer at tt. With windows that closed 1.8 ns after the ramp at cold and 2.25 ns at tt, a single read of the current at the window's end stood for the steady one and put OE_N's fall at tt 14% above its rise (30.72 fF against 26.99 fF, a deck of the code of commit a193698 run by ngspice alone); the mean over the last 0.5 ns still put its fall at cold 6% above its rise (29.06 fF against 27.31 fF, ``ixems characterise`` on the code of commit 8411ee0). With the windows of 3.5 ns times the pace, every edge at cold and at tt settles well inside the 5% above, and OE_N's rise and fall lie 0.4% apart at both. Each ramp also has a point 1 ps after each of its corners: after a breakpoint ngspice steps a tenth of the smaller of its last step and the gap to the next breakpoint, so without that point the first step after the ramp's end was 5 ps, and the trapezoid of the integral across the current's jump there read a 1.00 pF capacitor 0.8% high on the rise and as much low on the fall. With it the same capacitor reads 1.000 pF on both edges.

The unit tests hold the method against a hand calculation: a 1.00 pF capacitor on OUT of a behavioural stand-in must read 1.00 pF within 1% on both edges, and 0.25 pF on OE_N 0.25 pF; the comparison with 1.00 pF must fail for a capacitor of 0.5 pF and of 2.0 pF; 100 kohm beside the capacitor changes nothing; a missing measure, a failed run, a current still moving and a charge of the wrong sense each fail; and rise and fall 4.9% apart write one value where 5.1% apart write all three.

``ixems characterise`` of a sample holding only the OUT to PAD arc at cold, on a grid of 0.01 and 1.5 ns by 0.01 and 14.46 pF, on the code of commit f486f6a, gave the figures below, beside a run of the same deck at tt (written by ``ixems plan --write-decks`` and run by ngspice alone, same code) and the kit's tt figure. No pin's rise and fall lie more than 1.6% apart, so the library writes ``capacitance`` alone. At cold the deck simulates 135.3 ns (38 edges of 3.3 ns after 10 ns of power-up). That run, whose arcs came from the cache, took 130 s of wall time and 128 s of CPU time on a shared machine, nearly all of it this deck. The deck runs alone after the arcs' stages, so it adds about two minutes to the cold process in CI (the note CI budget).

.. list-table::
   :header-rows: 1

   * - pin
     - domain
     - rise at cold (fF)
     - fall at cold (fF)
     - written at cold (fF)
     - ours at tt (fF)
     - kit at tt (fF)
   * - ANALOG_EN
     - VCCD
     - 38.69
     - 38.62
     - 38.65
     - 38.50
     - 32.78
   * - ANALOG_POL
     - VCCD
     - 22.95
     - 22.84
     - 22.90
     - 22.83
     - 17.68
   * - ANALOG_SEL
     - VCCD
     - 25.45
     - 25.37
     - 25.41
     - 25.36
     - 16.76
   * - DM[2]
     - VCCD
     - 8.06
     - 8.07
     - 8.06
     - 7.94
     - 6.44
   * - DM[1]
     - VCCD
     - 7.15
     - 7.22
     - 7.19
     - 7.08
     - 4.67
   * - DM[0]
     - VCCD
     - 10.79
     - 10.80
     - 10.80
     - 10.67
     - 6.33
   * - ENABLE_INP_H
     - VDDIO
     - 12.05
     - 12.07
     - 12.06
     - 11.90
     - 12.30
   * - ENABLE_VDDA_H
     - VDDA
     - 42.32
     - 42.23
     - 42.28
     - 42.01
     - 33.01
   * - ENABLE_VDDIO
     - VCCHIB
     - 64.14
     - 64.13
     - 64.13
     - 64.00
     - 51.97
   * - ENABLE_VSWITCH_H
     - VSWITCH
     - 34.07
     - 33.98
     - 34.03
     - 33.86
     - 28.24
   * - HLD_OVR
     - VCCD
     - 8.72
     - 8.75
     - 8.74
     - 8.61
     - 6.88
   * - IB_MODE_SEL
     - VCCD
     - 5.78
     - 5.82
     - 5.80
     - 5.70
     - 5.34
   * - INP_DIS
     - VCCD
     - 8.16
     - 8.17
     - 8.16
     - 8.03
     - 6.64
   * - OE_N
     - VCCHIB
     - 27.66
     - 27.55
     - 27.60
     - 27.35
     - 24.90
   * - OUT
     - VCCHIB
     - 42.96
     - 42.84
     - 42.90
     - 42.57
     - 36.79
   * - SLOW
     - VCCD
     - 18.45
     - 18.46
     - 18.46
     - 18.34
     - 14.12
   * - VTRIP_SEL
     - VCCD
     - 8.41
     - 8.42
     - 8.42
     - 8.29
     - 6.72
   * - HLD_H_N
     - VDDIO
     - 7.69
     - 7.57
     - 7.63
     - 7.59
     - 5.35
   * - ENABLE_H
     - VDDIO
     - 22.69
     - 22.59
     - 22.64
     - 22.42
     - 18.19

Ours at tt lie within 1.8% of ours at cold, and both lie 0.98 to 1.71 times the kit's, so the gap lies in the netlist and not in the corner. It is largest on DM[0] (1.71), DM[1] (1.54) and ANALOG_SEL (1.52); its cause is not studied. signoff's arcs check compares our capacitance with its own charge over swing on the same netlist within its factor of 1.35, for the four pins that stay signals in its configuration; the kit's figures are not a limit. On the library of the run above (``signoff run signoff/pads.toml --only liberty,arcs``) it passed all four: INP_DIS 8.165 fF against its 8.196 to 8.198 fF, OE_N 27.60 fF against 27.71 to 27.99 fF, OUT 42.90 fF against 42.85 to 45.4 fF and SLOW 18.46 fF against 18.47 fF, its range running over the side states that it tries. Its liberty check raised nothing about the pins; it fails only the tt, ss and ff corners, which stand on signoff/pending.

The kit point
-------------

The kit median judges a whole table. ``ixems kit-point`` adds one direct run at one entry of the kit's own table, where the output stage's drive sets the delay: the OUT to PAD arc at tt, 0.01 ns and the kit's 90.3044 pF, where the kit gives cell_rise 10.342 ns. The run uses the side levels and pace recorded with the written library, and the external load that the kit's index means, 89.187 pF (the index less the kit's 1.117 pF pin). The limit is the specification's 10% for extracted netlists; a failed run fails the figure. ``make check`` runs it beside our own checks, and ``make kit-point`` alone. A run outside CI on the code of commit 55d01a2 gave 10.170 ns, 1.66% under the kit.

It is the catching test of the fault in which the output stage's transistors are twice as long (tests/faults/length_doubled.patch, which doubles the length of every g5v0d10v5 transistor with PAD at its drain or source as the netlist is prepared). The fault copy prepares its own netlist and runs this one deck, so it never rebuilds the library. In a copy outside signoff on the code of commit 55d01a2 with the patch applied, the slower output stage no longer settled within the deck's edge waits at 89.2 pF (PAD at 0.125 V before the first edge and 3.057 V before the second, against the 2% of the swing that each point allows), so the point failed and the figure with it.

Simulator settings
------------------

The arc decks use ``.option noinit klu method=gear reltol=1e-3`` and a largest step of 50 ps. signoff's decks add ``trtol=0.5``, ``chgtol=1e-16`` and ``abstol=2.93e-10``, which made our transients about five times slower. The same deck on the schematic netlist at 0.01 ns and 1.18 pF gave, with signoff's settings and with ours, cell_rise 2.2736 ns and 2.2808 ns, cell_fall 2.3157 ns and 2.3343 ns, and rise_transition 0.7906 ns and 0.7922 ns. The largest difference, 0.8%, is well inside the 5% that signoff's arcs check allows, and that check passed on the tables made this way. A largest step of 200 ps moved cell_rise by 1.6%, so it was not used.

The logic stand-in
------------------

signoff's logic check cannot serve two items of the pad (signoff/pending has the rows). The stand-in deck (decks/standin_logic.sp) tri-states the driver, holds PAD through 2 kohm first to VDDIO while OUT is low and then to ground while OUT is high, 20 ns each, and loads TIE_HI_ESD and TIE_LO_ESD with 100 kohm to the opposite rail. Each node must end within 10% of the swing of its rail. The pull starts only after the power-up, because a pad pulled high from time zero stalls the extracted netlist's transient in its first steps.
