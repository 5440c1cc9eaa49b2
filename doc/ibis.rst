IBIS buffer model
=================

``ixems ibis --sample S`` writes build/ibis/CELL.ibs with one [Model] for each [[ibis]] entry of the sample, and ``make ibis`` runs it on cells/sample_ibis.toml and cells/sample_ibis_cold.toml and then the second parser on each written file. The first sample holds the push-pull fast and slow outputs of sky130_fd_io__top_gpiov2, with the typ, min and max columns from the tt, ss and ff_3v6 corners (VDDIO 3.3 V, 3.0 V and 3.6 V); [Pin] PAD names the fast model. The second holds the fast output at the cold corner (-55 C, VDDIO 3.6 V) as a file of its own, sky130_fd_io__top_gpiov2_cold.ibs, with a typ column alone and NA in min and max. Every deck runs on the prepared extraction in build/netlist, the netlist that the Liberty libraries and signoff use.

The cold corner lies below the models' validated range of -40 C to 125 C. The file says so in [Source] and in the first line of [Notes], which names the column, the corner and its temperature; a file whose corners all lie inside the range carries no such line (FlowIbisNotes.ExtrapolatedCornerAloneIsNoted).

Decks
-----

The model takes two stages of decks. The first stage needs nothing but the netlist, and the second needs the latch records of the first.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - deck
     - stage
     - what it gives
   * - decks/power_up.sp
     - 1
     - the latch and level-shifter nodes of cells/pads.toml (``latch_nodes``) after the power-up sequence, with exactly the static levels of the DC or AC deck that uses the record (driver high, driver low, tri-stated, input mode)
   * - decks/vt_fixture.sp
     - 1
     - PAD into 50 ohm to ground or to VDDIO from the 50% crossing of each OUT edge, sampled every 10 ps over the fast part of the edge and every 0.5 ns over its slow tail, the VDDIO current peak, and ngspice's own 20% to 80% time of each edge
   * - decks/pad_charge.sp
     - 1 (typ only)
     - the tri-stated PAD ramped slowly from 25% to 75% of VDDIO (charge over swing), then held 1 V above VDDIO and 1 V below ground (one point of each clamp)
   * - decks/iv_sweep.sp
     - 2
     - the PAD current from -VDDIO to 2 VDDIO at every 25 mV, driver high, driver low and tri-stated, from a slow ramp up and back down (below), and the lowest and highest level of each latch node over the sweep; also the input thresholds, PAD ramped up and down in the input mode
   * - decks/dc_point.sp
     - 2
     - one operating point of each sweep at each corner (driver high at 0 V, driver low at VDDIO, tri-stated 1 V above VDDIO), which the ramped sweep is held against
   * - decks/pad_ac.sp
     - 2
     - the PAD admittance from 1 MHz to 10 GHz with the driver tri-stated and PAD biased at VDDIO/2

The DC and AC decks, and the ramped sweeps, have no power-up of their own, so each sets the latch nodes with ``.nodeset`` from the record taken with its own static levels. pd_dis_h and drvhi_h follow OUT through the level shifter, which is why the driven-high and driven-low decks need separate records. A sweep fails when a latch node's lowest or highest level lies more than 10% of VDDIO from its recorded level, which is the same test as reading the node at every point.

The I-V sweeps are not ``.dc`` sweeps. On the extraction under the project's ngspice settings (``ngbehavior=hsa``, which sky130 needs), every point of a ``.dc`` sweep fails Newton's method from the point before and falls back to a whole operating point with dynamic gmin stepping, about 440 iterations and 6 to 10 s of one core a point, even when the step is 1 uV. Raising ``itl2`` to 1000, a shunt at every node (``rshunt``), a larger ``gmin``, looser ``abstol`` and ``vntol``, ``hs`` without ``a``, ``noopiter``, true gmin stepping and the sparse solver in place of KLU did not change that. So each sweep is one transient that starts from the operating point at -VDDIO, with the latch record, and ramps PAD slowly to 2 VDDIO in 2000 ns and back to -VDDIO in another 2000 ns. The current at each 25 mV point is the mean of the two directions. PAD's charging current (about 10 uA) and the lag of slow internal nodes change sign with the direction and cancel to first order. A held staircase does not serve: the gate of one pull-up segment (``pu_h_n[3]``) settles with a time constant of about 20 ns, and held steps of 0.2 ns after a power-up read the driven-high current 10% low.

The ramp's accuracy was measured on the driven-high sweep at ff_3v6 against operating points at nine voltages from -3.6 V to 7.2 V. With 1000 ns a direction the mean was within 0.09% (each direction alone within 1.8% or 21 uA), and with 500 ns within 0.41%. A first run of the whole model with 1000 ns found the tri-stated sweep at tt 1.25% (85 uA) off its operating point 1 V above VDDIO, so the ramp was lengthened to 2000 ns a direction, which cuts the error of the mean by about four. Each corner's three sweeps are held against an operating point (Second figures), and ``ixems ibis`` notes, for each sweep, how far apart the two directions lie at most and where.

A fixture to VDDIO rises from 0 V only at 9 ns, once the power-up has put the driver in charge of PAD. With the fixture pulling PAD up through the power-up, ngspice's time step collapsed (more than 10 minutes of one core for the first 12 ns at tt, against 2 minutes with the delayed fixture).

The V-t decks follow the settle rule of the arc decks. A fixture holds PAD between the rails, so settled means still here: PAD may move by no more than 2% of VDDIO over the last nanosecond before the first edge, and over the last 10 ns before the second edge and before the end. Into 50 ohm the driver does not settle within a few nanoseconds. At tt into 50 ohm to ground the rising edge reached 1.16 V by 6 ns and then crept on to 1.43 V by 149 ns (1.37 V at 50 ns, 1.41 V at 80 ns) as a slow pull-up segment turned on, and a first run with 6 ns windows failed its settle check at every corner. Every V-t deck therefore samples 60 ns at the slowest pace of the three (90 ns), every 10 ps over the first 8 ns times the pace and every 0.5 ns after that, with the same window at every corner, which keeps the three columns on one time grid. The falling edge into 50 ohm to VDDIO is slow too (8.1 ns from 80% to 20% at tt, 13.2 ns at ss), because the pull-down against the fixture turns fully on only over tens of nanoseconds. Into the fixture to VDDIO the falling edge therefore comes first: before it, the pull-up and the fixture hold PAD at the rail together, where the pull-down against the fixture was still 0.13 V from its level 1 ns before a first rising edge at tt.

Tables
------

[Pulldown] is the driven-low current less the tri-state current at the same PAD voltage, and [Pullup] the driven-high current less the tri-state current, tabulated against VDDIO minus the PAD voltage. [GND Clamp] is the tri-state current from -VDDIO to the typ VDDIO, and [POWER Clamp] the tri-state current from VDDIO to 2 VDDIO, tabulated against VDDIO minus the PAD voltage.

IBIS shares one voltage column across typ, min and max, so every table spans the widest column's -VDDIO to 2 VDDIO, -3.6 V to 7.2 V from ff_3v6, and every column holds a value on every row. Each column looks its own sweep up at the table voltage, or at its own VDDIO minus the table voltage for the rail-referenced tables. A column's sweep therefore covers both references: in PAD voltage from the lower of -3.6 V and its own VDDIO less 7.2 V to the higher of 7.2 V and its VDDIO plus 3.6 V (tt -3.9 V to 7.2 V, ss -4.2 V to 7.2 V, ff_3v6 -3.6 V to 7.2 V). A sweep that stops short of its column's range fails the tables with the column and the voltage (IbisTables.SweepShortOfTheSpanFailsWithItsColumnAndVoltage). Before this, the tables took the typ column's -3.3 V to 6.6 V, so the max column was written short of its own range and the min column held NA beyond its own.

Rows are chosen from the dense sweep. Both ends and the ends of each column's range are kept, and then the point whose linear interpolation between its neighbouring rows misses the sweep by most against its allowance is added, until every point lies within 5% or 0.5 mA. A table that would need more than 100 rows is refused, never cut. The waveforms are placed the same way within 0.5% of VDDIO.

[Ramp] takes the rising edge into 50 ohm to ground and the falling edge into 50 ohm to VDDIO, so that the driver works against the fixture on each edge. C_comp is the median of Im(Y)/omega over the capacitive band, which runs up from 10 MHz for as long as the impedance's phase stays within 5 degrees of -90 degrees, at most to 1 GHz. The run fails when that band holds fewer than five points (half a decade). On the extraction the phase leaves the band above a few hundred megahertz (-84.3 degrees at 501 MHz at tt), where the series resistance of the ESD path shows. Vinl and Vinh are the PAD voltages at which IN crosses half its rail on the downward and upward input sweeps (typ only). Vmeas is half of VDDIO, the Liberty's delay threshold, and the reference load is 50 ohm to ground.

Second figures
--------------

No signoff check simulates the IBIS model, so each kind of figure is held against a second simulation at one point. ``ixems ibis`` prints each with its limit and fails when one misses.

.. list-table::
   :header-rows: 1
   :widths: 28 44 28

   * - figure
     - held against
     - limit
   * - [Pullup] relative to the rail
     - the settled high level into 50 ohm to ground that the written tables give, against the V-t run's, at each corner
     - 2% of VDDIO
   * - [Pulldown]
     - the settled low level into 50 ohm to VDDIO, the same way
     - 2% of VDDIO
   * - [GND Clamp], [POWER Clamp]
     - the held currents of the charge deck, 1 V below ground and 1 V above VDDIO, at typ
     - 5% or 0.5 mA
   * - each I-V sweep
     - an operating point of the same deck's netlist and latch record at one sweep voltage, at each corner
     - 0.5% or 50 uA, a tenth of the I-V limit
   * - C_comp
     - charge over swing on the slow ramp, less the DC current, at typ
     - 20%
   * - [Ramp]
     - ngspice's own 20% to 80% measure of the same edge, at each corner
     - 5%
   * - typ [Rising Waveform] into 50 ohm to ground, read back from the file
     - one rising edge of the fast entry's V-t deck in the model's own mode, at the typ column's own 50% time
     - 2% of VDDIO
   * - typ [Pulldown], read back from the file
     - an operating point of the fast entry's deck in the model's own mode at VDDIO/2
     - 5% or 0.5 mA

A pull-up table written against ground, or a table swapped with another, moves a settled level by volts, and a factor of 2 in C_comp or the ramp is far outside its limit.

The last two figures read the written file back from disk with our own reader and find the [Model] by name, so they hold what the file says and not the tables in memory. Their second run is the fast entry's deck with the pin levels of the model's own mode, which for the slow model is the fast model's deck run in slow mode. It is one rising edge over the fast entry's window (60 ns at the slowest pace) and one operating point, both at typ, run with that column's other decks under names of their own. A failed run, a missing [Model] or table, or a point outside a table fails the figure. At tt the slow model's edge reaches half its swing at 56.7 ns and the fast model's at 4.4 ns, so fast waveforms written under the slow [Model] miss the rising figure by 448 mV (limit 66 mV), where the slow model's own file misses it by 1.1 mV. The [Pulldown] point does not tell the two apart, since SLOW changes only the predriver (71.9 mA in both files against 72.0 mA). These figures come from ixems ibis of each file at tt on the code of commit 843981b. The two decks add 106.1 simulated ns and one operating point to the tt column of the main file (about 53 s and 15 s of one core) and 61.3 ns and one operating point to the cold file.

Playback
--------

``ixems playback --sample S`` reads build/ibis/CELL.ibs back with our own reader, never the tables in memory. For each column of each [Model] it solves Ku(t) and Kd(t) of each edge from the edge's two waveforms, point by point on a 10 ps grid with Eigen, from the current that the fixture drives into PAD less the clamp tables and C_comp dV/dt (C_comp as a capacitor, so with a plus sign). It then writes a behavioural subcircuit: the four tables as B sources with ``pwl`` lookups held flat beyond the column's own first and last values, C_comp as a capacitor from PAD to ground, and Ku and Kd as ``pwl`` sources of time. That subcircuit and the transistor netlist each drive the unseen load (33 ohm in series, a lossless 50 ohm line of 0.5 ns and 5 pF at the far end) on the same input edges, and the far end's 20%, 50% and 80% crossings of each edge are compared (5% or 2 ps, whichever is larger).

The same file is held at DC, in a second deck: its tables at each driver state (Ku = 1 and Kd = 0 high, the reverse low, both 0 tri-stated) swept over the column's own -VDDIO to 2 VDDIO in 25 mV steps. The reference is the transistor netlist's own sweeps at those points, the ramped sweeps that ``ixems ibis`` ran (the cache gives them back), which the operating points of the figures above hold within 0.5% or 50 uA. A sweep point is compared where it lies between rows: on no row of the tables that the state sums (its driver table and both clamps) and inside the span that they cover. The limit is 5% of the transistor's current or 0.5 mA, whichever is larger. Since a state's current sums three tables whose errors between rows add, the rows are placed at half that limit (at the whole limit, the ss column's low state missed it by 0.52 mA on 9.59 mA at 0.15 V, in a run outside CI); each table then holds 24 rows.

A linear buffer (Ku/40 ohm to VDD, Kd/30 ohm to ground, 5 pF) tests the solve and the subcircuit: its tables are exact, its Ku and Kd come back from its own waveforms, and its playback into the unseen load agrees with its direct run to 0.1% at every crossing; the flow's playback decks on the same buffer give the hand currents (V - VDD)/40 ohm high, V/30 ohm low and none tri-stated at DC (ctest IbisPlayback.*).

``make check`` plays back every column of both files after they are written, beside signoff, one ``ixems playback --corner`` process a column (each writes build/check/playback.CORNER.json). ``make playback`` writes the files again from the cache and plays back every column. A run outside CI on the code of commit c6398b6, whose decks are those of CI, gave:

.. list-table::
   :header-rows: 1

   * - column
     - worst crossing error (limit 5% or 2 ps)
     - worst I-V error, high / low / tri-stated (limit 5% or 0.5 mA)
   * - typ (tt)
     - 4.82% (354 ps), falling edge, 20%
     - 0.49 mA on 27.5 mA at 1.65 V / 0.97 mA on 41.5 mA at 0.525 V / 14.2 mA on 1085 mA at -1.675 V
   * - min (ss)
     - 4.08% (407 ps), falling edge, 20%
     - 0.17 mA on 4.40 mA at 3.2 V / 0.69 mA on 28.5 mA at 0.525 V / 0.18 mA on 1.59 mA at 3.8 V
   * - max (ff_3v6)
     - 4.25% (235 ps), falling edge, 20%
     - 0.67 mA on 37.8 mA at 1.975 V / 1.98 mA on 82.7 mA at 0.9 V / 0.87 mA on 35.5 mA at 4.775 V
   * - cold file, typ (cold)
     - 3.84% (206 ps), falling edge, 20%
     - 1.00 mA on 53.9 mA at -0.725 V / 0.39 mA at 0.025 V / 0.23 mA at 4.625 V

Each I-V figure is over 350 to 405 points between rows. The DC deck sweeps the tables' span, -3.6 V to 7.2 V. A driven state sums a rail-referenced table with ground-referenced ones, so its span ends where its own column's rail less 7.2 V reaches the table's first row: at 6.9 V for tt and 6.6 V for ss, and the 12 and 24 points above that are beyond the tables and not compared; the max and cold columns compare every point. Before the tables spanned the widest column, the max column stopped at -3.3 V and 6.6 V, and 36 of the points of each of its driven sweeps were left out. The crossings lie inside the limit but close to it, all on the slow end of the falling edge (below). The load is switched onto PAD at 9 ns, after the power-up, as the V-t fixture to VDDIO is: with the line on PAD from the start, the transistor run at ff_3v6 stopped with a time step too small at 0.5 ns.

The slow [Model] (cells/sample_ibis_slow.toml) is built by ``make ibis`` into a file of its own and is not played back in CI. Its I-V points hold as the fast model's do, since SLOW changes only the predriver, but its crossings missed at every column in the same run (tt 37.1%, ss 26.3%, ff_3v6 153%), and at ss its pull-down into 50 ohm to VDDIO settled 90 mV from its tables (limit 60 mV). The playback spaces its edges by half the entry's V-t window at its pace, 30 ns for the fast model and 100 ns for the slow one at tt; with that spacing the slow model still missed by as much (tt 37.1%, ss 27.5%, ff_3v6 153%), so the miss lies in its waveforms or its Ku and Kd and not in the playback's timing. signoff/pending (ixems:ibis:slow_model) holds it.

A column that misses is not yet left out of the written file: the playback runs after the file is written, and a miss fails ``make check``.

The slow end of the falling edge
--------------------------------

Every column's worst crossing lies at the far end's 20% crossing of the falling edge, and a load kept outside the project, which a review drove with the playback decks of the committed model, missed there at the min column (656 ps early against 641 ps allowed, 5.12%; signoff/pending, ixems:ibis:review_load_fall). Each V-t waveform has a fast edge and then a slow creep over tens of nanoseconds, so the [Ramp] 80% points and the late crossings lie on the creep.

The creep is the pad's own design. In the prepared netlist, pu_h_n[3], the gate of the 18-finger pull-up segment (X3, W = 5 um, L = 0.6 um, m = 18), is discharged only through X714, an NMOS of W = 0.42 um and L = 4 um in the nd2b gate of the pull-up predriver (xpu_strong), beside a poly resistor of 4 um on the same node (X367). A transistor that weak on the gate of a segment that wide turns the segment on over tens of nanoseconds, which is the slow rise of pu_h_n[3] that the review saw (1.16 V at 15 ns, 0.37 V at 40 ns, 0.05 V at 100 ns at tt), and the kit's schematic netlist does the same. The falling edge's own creep comes from the pull-down side, whose segment gates (pd_h[2] and pd_h[3]) are charged in part through PMOS devices of W = 0.42 um and L = 2 um to 4 um; those nodes were not probed in this change. So the lever is in the model.

One remedy that the IBIS method allows was tried outside the project's files: both V-t fixtures at 500 ohm instead of 50 ohm, nearer the light load that the line and 5 pF make once the edge has passed, with everything else as in the run at ddcec50 (the same decks but the V-t ones, and the same playback). Every figure of ``ixems ibis`` still passed, but the playback's worst crossing moved from the 20% crossing of the falling edge to its 50% and 80% crossings and did not shrink:

.. list-table::
   :header-rows: 1

   * - column
     - fixtures of 50 ohm (written)
     - fixtures of 500 ohm (tried)
   * - typ (tt)
     - 4.82%, fall 20%
     - 5.69%, fall 50% (over the limit)
   * - min (ss)
     - 4.08%, fall 20%
     - 4.07%, fall 50%
   * - max (ff_3v6)
     - 4.25%, fall 20%
     - 4.71%, fall 80%

With two waveforms an edge, Ku(t) and Kd(t) scale whole I-V curves, while the pad turns its segments on one after another, so the shape of its curve changes along the edge; moving both fixtures only moves where that shows. The 50 ohm fixtures stay. The remedies not yet tried are more than two waveforms an edge with Ku and Kd solved by least squares, and a longer window; no limit is eased in the meantime.

Faults
------

The two IBIS faults of the specification are patches of the IBIS writer in tests/faults, which signoff's faults check applies to a copy of the project ([[fault]] entries of signoff/pads.toml). The command of each, ``make playback CORNER=tt``, builds the command alone in a folder of the copy's own, writes the file again from the shared cache and plays back the tt column, so that only the behavioural decks of the faulty file are new runs. Run in copies outside signoff at commit 484e86a:

- the pull-up table written relative to ground (tests/faults/pullup_ground.patch): ngspice finds none of the six far-end crossings in the playback, and the high state's DC current is 44.6 mA off the transistor's 9.83 mA at 3.625 V (allowed 0.5 mA);
- the rising and falling V-t tables swapped (tests/faults/vt_swapped.patch): ngspice finds none of the three far-end crossings of the falling edge in the playback.

The second parser
-----------------

pybis is not served by PyPI (the package of that name is an unrelated client), so pyibis-ami stands in. ``make venv-ibis`` installs it in build/venv-ibis, and tests/ibis_parse.py holds every value that pyibis-ami reads equal to what ``ixems ibis-read`` reads from the same file. pyibis-ami does not read the V-t tables, so those are compared only by our own reader's round-trip tests.

Cost
----

The decks keep only the vectors that their measures read (``save``). Without that, each ``meas`` worked over the plot of every node of the extraction, and the 407 measures of one sweep held it for over 25 minutes.

``make check`` runs the models beside the Liberty corners: one ``ixems ibis --corner`` process for each column (tt, ss and ff_3v6 of the main file, cold of the -55 C file), each with its own two workers at a lower priority, then ``ixems ibis`` for each file, which finds every deck in the cache and writes it, and then the playback of every column, one process a column. In the clean-clone CI run of ddcec50, with a fresh cache, the whole took 843 s of wall time and 2,570 s of CPU time, and ended 12 minutes before signoff's faults check began (the note CI budget). The run of d98d794, with the main file alone and its tt column played back, took 699 s and 1,455 s of CPU time. Since then the I-V sweeps of the typ and min columns have grown to cover the span (445 and 457 points, from 397 and 361), and the cold column, the writer of its file and three more playbacks came on top.
