Design review table
===================

Each finding of the design review of the first plan, and each case of the second review that held for the plan, is a row here. The last column names the test or run that covers it, or says which part it waits for. Test names are GoogleTest names in tests/unit, and runs are targets of ``make check``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The playback wrote the pad current with minus C_comp dV/dt, which puts a right half plane pole in the falling edge into 33 ohm and the line.
     - high
     - C_comp is a real capacitor in the playback and in the Ku/Kd solve, and a linear buffer is played back against its known direct run.
     - IbisPlayback.LinearBufferPlaysBackItsDirectRun (the playback of a linear buffer's tables and solved Ku and Kd into 33 ohm, the line and 5 pF agrees with the direct run to 0.1% at the 20%, 50% and 80% crossings, with C_comp as ``ccomp pad gnd``) and IbisPlayback.SwitchingOfALinearBufferIsItsRamp (the solve, with +C_comp dV/dt, recovers the buffer's own Ku and Kd). The playback of the written .ibs against the transistor netlist: IbisPlayback.DeckHoldsEachStateAtTheHandCurrent (the playback decks of the flow, on the linear buffer, give the hand currents at DC and cross at the far end) and the playback stage of ``make check`` at tt, where the far-end crossings and the DC currents between the table rows of the written file are held against the transistor netlist.
   * - R2
     - With only the fast OUT to PAD arc in CI, the enable-arc sense fault changes nothing built, and the timed path has no PAD to IN arc.
     - high
     - The CI sample holds all four arc types at tt.
     - The IBIS part: ``make check`` plays back every column of the written .ibs files (crossings into the unseen load and DC currents between rows), so that each IBIS fault changes a check that CI runs; signoff's faults check applies tests/faults/pullup_ground.patch and tests/faults/vt_swapped.patch ([[fault]] ibis_pullup_relative_to_ground and ibis_vt_tables_swapped), each caught by ``make playback CORNER=tt``. The Liberty part is not in CI: the clean-clone run at 2862bdd held the enable arc at cold and signoff's faults check caught the enable-sense fault there ([[fault]] enable_arc_positive_unate with its patch), but the deck that its arcs check needs, a transient for each edge, costs an operating point of the extraction for each, so the CI sample holds the disable arc at cold only. The enable, disable and PAD to IN arcs miss the kit's medians at tt, and the enable arc, the PAD to IN arcs and the enable-sense fault stand on signoff/pending. FlowDeck.EnableDeckDrivesPadFromEachRailInTurn and the FlowDisable cases test the two decks.
   * - R3
     - One PAD to IN arc with IB_MODE_SEL and VTRIP_SEL free makes signoff take the slowest state, 18% to 55% off the others.
     - high
     - One PAD to IN arc for each IB_MODE_SEL and VTRIP_SEL state.
     - cells/pads.toml has a mode for each state (input, input_vtrip, input_ib_mode) and names IB_MODE_SEL as the input buffer's selector; check_arc_state refuses an arc from PAD whose when does not name it, and any arc whose when the mode does not hold (FlowPadInState.EachKitStateReadsAndAWhenWithoutTheSelectorFails); the full sample holds one PAD to IN and one PAD to IN_H arc a state. Only the state !IB_MODE_SEL & !VTRIP_SEL was run to the end, at tt, where it misses the kit's transition medians (ixems:liberty:pad_in).
   * - R4
     - One resize of Rm from the bank run overshoots 100 mV (about 110 mV at tt).
     - medium
     - Rm is sized from one pad's VDDIO peak times N and resized from the measured peak at most three times.
     - src/icem/deembed (first_rm and after_bank_run) and the bank loop of src/flow/icem: IcemDeembed.FirstRmComesFromTheLargerPeakInEitherOrder and IcemDeembed.DropJustUnderTheLimitHoldsAndJustOverResizes (99 mV holds, 101 mV resizes, a drop that misses on the third run fails). The CI bank of two pads at tt held on its first run (29.2 mV over 1.419 ohm), so the resize was not exercised on the transistor netlist.
   * - R5
     - The first line of ``ngspice -v`` holds no version, so an upgrade would reuse old results.
     - high
     - The whole ``ngspice -v`` output is hashed into the key.
     - Cache.NgspiceVersionIsTheWholeOutput and Cache.KeyChangesWithEachInput (a changed version text, deck text, spiceinit and section each miss), Cache.KeyFollowsTheCalledSectionOnly (a changed nested model file misses).
   * - R6
     - A resistor pull on the disable arc measures the load's RC (1.76 ns at 15.6 pF against the kit's flat 2.32 ns).
     - high
     - The delay ends when the driver's current into a stiff source at PAD falls to 10% of its driven value.
     - decks/disable.sp and disable_deck; ctest FlowDisable.ReleaseOfAKnownFallIsMeasured, FlowDisable.CurrentJustUnderATenthIsReleasedAndJustOverIsNot, FlowDisable.CurrentThatNeverFallsFails and FlowDisable.ReleaseAgreesWithASecondRunThroughTenOhm; our tables are flat in load to the last digit. At tt the arc still misses the kit's medians (cell_rise 11.7%, cell_fall 21.7%) and stands on signoff/pending (ixems:liberty:disable); CI builds it at the cold corner.
   * - R7
     - Z1 has no capacitive band and Z2 no inductive one, so one three-band fit cannot give Kz.
     - high
     - Z1 and Z2 are fitted apart, each in the form its phase allows.
     - The three-band fit of src/icem/rlc_fit fails on a network without one of its bands and names it (IcemFit.SeriesRcHasNoInductiveBand, IcemFit.InductiveBandOfFourPointsFailsFivePasses, IcemFit.BothShortBandsAreNamed), so Z1 and Z2 are fitted from separate sweeps, Z1 as a series R and L and Z2 as a series R and C (or R, L and C where it has an inductive band), by src/flow/icem; IcemDeembed.KzMatchesAHandCalculation holds Kz of fitted forms against a hand value and against Z1 and Z2 exchanged, and the de-embedding of ``make check`` (cells/sample_icem_generated.toml and cells/sample_icem.toml) fits them on every run.
   * - R8
     - Three arcs at three corners with refinement and unseen points came to 9,200 core-seconds.
     - high
     - One deck per arc, corner and input transition loops over the loads; the planner counts simulated nanoseconds and holds the CI total under an allowance.
     - ``ixems plan --allowance`` in ``make check`` (the plan item), Planner.BoundJustPastFails, Planner.TotalAndTransientCost.
   * - R9
     - The kit ships no -55 C header, so the cold library would state 5.5 V and -40 C.
     - medium
     - Only corner-independent conventions come from the kit; voltage_map, operating_conditions and the voltage groups come from the corner file.
     - LibertyWriter.RoundTripOfTwoArcCell and LibertyWriter.ExtrapolatedCornerCarriesComment, LibertyKit.Conventions; the tt library of ``make check`` is written this way. The cold library itself is not built yet.
   * - R10
     - The unseen check reused a refinement point, which the cache answered, so it could not fail.
     - high
     - Unseen points lie one third into the first and last intervals, and the check asserts that none is a refinement point.
     - CheckUnseen.FourPointsOneThirdIntoEndIntervals, CheckUnseen.RefinementCollisionThrows; ``ixems check`` asserts it against build/lib/arcs.json on every run.
   * - R11
     - The 551 pF load makes the CI sample three times too long.
     - high
     - CI loads are 1.18, 3.46 and 15.6 pF; 551 pF is left to the full run.
     - cells/sample_ci.toml, and the plan item of ``make check``.
   * - R12
     - The doubled-length fault would rebuild the whole Liberty in signoff's fault copy.
     - high
     - The fault is caught by one direct OUT to PAD run at 90.3 pF against the kit's 10.34 ns.
     - ``ixems kit-point`` ([[kit_point]] of cells/sample_ci.toml, run by ``make check``), CheckKitMedian.KitPointJustInsideAndJustPastTheLimit, and signoff's faults check with [[fault]] output_stage_length_doubled (tests/faults/length_doubled.patch, command ``make kit-point``), whose copy runs one deck.
   * - R13
     - The shipped PAD to IN axis reaches 1,500 ns ramps.
     - high
     - PAD to IN transitions are capped at the PAD pin's max_transition of 25 ns.
     - check_arc_state refuses a sample whose input transitions pass the input pin's max_transition in the kit's Liberty (FlowPadInState.TransitionOverPadsMaxTransitionFails, FlowPadIn.KitAxisKeepsExactlyTheTransitionsUpToTheCap); the full sample's PAD to IN axes stop at 25 ns.
   * - R14
     - A full-run deck simulated 20,390 ns (5.7 hours in one piece), and the cache was lost at each checkout.
     - medium
     - The planner refuses a deck over its bound and splits slow ramps; the cache lives outside the work tree; the full run can be made by corner.
     - Planner.FirstDeckOverTheBoundIsNamed, Cache.DefaultPathOrder and Cache.EmptyHomeGivesBuildCache; ``make characterise CORNER=...``. The split by load is exercised only by the full sample, which has not been run.
   * - R15
     - The Rm sizing run doubled the costliest deck.
     - medium
     - Rm is sized from the VDDIO peak that the V-t deck records.
     - FlowIbisDecks.FixtureDeckSamplesBothEdgesFromTheInputMidpoint (the V-t deck measures the VDDIO current peak), and ``ixems ibis`` in ``make check``, which prints the peak of each corner and writes it in the file's [Notes] (results/ibis has the committed sample). The de-embedding takes Rm from those decks of the IBIS model's typ column through the cache (vt_vddio_peaks), and CI runs the GPIO's ICEM sample after the IBIS columns, so the bank of two pads runs once, with no sizing run of its own.

Second review
-------------

The second review's cases were found by reading the plan. Each that held for the plan is a row here, with what this landing does about it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - case
     - failing case
     - fix
     - covered by
   * - S1
     - A table that misses its accuracy limit is left out, and the checks, which read only the written library, then pass without it.
     - The samples (cells/sample_ci.toml, cells/sample_full.toml) are the fixed list of required arcs and corners. ``ixems check`` fails an item ARC/present for each required arc that the written library lacks, even when the report lists the omission.
     - the present items of ``ixems check`` in ``make check``. An arc that the builder leaves out because its tables miss the kit's medians is the one case where the library may lack it, and only while signoff/pending names it: ``ixems check`` then gives an item ARC/listed, which fails unless the list holds the corner's row (NAME:liberty:CORNER/present, where no library is written) or the arc's (ixems:liberty:ARC/CORNER), and which prints the recorded medians (FlowKitMiss.PendingRowNamesTheCornerOrTheArc, FlowKitMiss.OnlyFailedFiguresAreListedInEitherOrder).
   * - S2
     - Signing off every corner that CI builds does not fit in 60 minutes, so the plan chose to sign off only some corners in CI.
     - No corner that CI builds is left out of CI's signoff run. The CI sample is cut until everything fits, and ss, ff and cold are built only once signoff's cost at each has been measured.
     - cells/sample_ci.toml characterises tt, ss and cold, and signoff/pads.toml lists every corner whose library is written, so the one ``signoff run`` of ``make check`` judges every library that CI writes. Since the load axis starts at the kit's smallest external load, the tt and ss tables miss the kit's medians and no library is written there (pads:liberty:tt/present and pads:liberty:ss/present), as ff before them (pads:liberty:ff/present); the cold library is written and judged. The note CI budget gives the measured time of each stage of the clean-clone run that it names.
   * - S3
     - DC and AC decks skip the power-up that settles gpiov2's latches, and the I-V check would share the same wrong state.
     - Every DC and AC analysis starts from the node voltages saved after the power-up transient, and the latch nodes are checked at their rails.
     - not built yet: waits for the I-V and AC decks (ixems:ibis:dc_power_up).

Second round
------------

The second review read the revised plan: every model on the extracted layout, DC and AC decks from the power-up state, and the CI budget rewritten from measured stage times.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R16
     - One power-up record a mode cannot serve both driver tables, because pd_dis_h and drvhi_h follow OUT through the level shifter.
     - high
     - The power-up run uses exactly the DC or AC deck's static pin levels, OUT and OE_N included, and the deck prints the latch nodes at every sweep point.
     - FlowIbisDecks.SweepDeckSetsTheLatchesAndRampsBothWays, FlowIbisDecks.SpotDeckIsOneOperatingPoint, FlowIbisLatch.JustInsideTheBandPassesJustOutsideFails, FlowIbisLatch.MissingRangeFails and FlowIbisSweep.ReadingNeedsEveryPointAndLatchRange; ``ixems ibis`` in ``make check`` takes a record for each of the driven-high, driven-low, tri-stated and input decks at every corner that uses it. The ramped sweep measures each latch node's lowest and highest level over both directions, which is the same test as reading it at every point.
   * - R17
     - The CI allowance counted simulated nanoseconds at the schematic's rate, about half the extraction's cost.
     - high
     - The planner ties its count to time with the measured rate of each netlist kind and prints the estimate; CI's stages are measured and run side by side where independent.
     - FlowCorners.RateTiesThePlanToMinutes; the plan item of ``make check`` (``ixems plan --allowance-minutes``, each corner's estimate on its own workers, two at every corner, and ``--corner-workers`` where a corner has more); the note CI budget, from the clean-clone runs it names.
   * - R18
     - Naming INP_DIS in the OUT to PAD ``when`` would make OpenSTA drop the arc of an output-only pad.
     - high
     - The ``when`` keeps the kit's form, and our decks hold INP_DIS at the level that gives the slower arc, found by one probe point a corner.
     - FlowSides.SlowerLevelInBothOrders, FlowBuild.ProbeFirstThenGridAndCentresTogether, FlowBuild.HeldLevelStaysWhenItIsTheSlower, FlowDeck.SideLevelOverrideChangesOnlyThatPin; the side-pin table of results/report.md gives the difference at each corner.
   * - R19
     - signoff's weak pull moves a correct tri-stated PAD and one held by a stuck pull-up alike, so the 'tool:' row would hide a driver left on.
     - medium
     - The stand-in runs in every tri-state state that the row covers, at both OUT levels, each time pulling toward the rail opposite to OUT, at every corner that CI builds.
     - FlowStandin.EveryWalkedStateAtBothDataLevels; the logic figures of ``ixems check`` (eight pulls and two ties at each of the four corners).
   * - R20
     - The plain-netlist row stands on the pending list with a missed median.
     - medium
     - The row names the run that measured it, and the note Liberty characterisation of the pads keeps the probe that separated junctions from wiring. No library is written from the plain netlists, and no wider bound is taken.
     - the ixems:liberty:plain_netlists row of signoff/pending and the section "Why the extracted layout" of Liberty characterisation of the pads.

Third round
-----------

The third review read the plan after the merged netlist, the PAD capacitance that is not written and the CI budget from the run at f361404.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R21
     - The plan said that the kit median reads the kit at our external load; the kit indexes its PAD tables by the whole net, so the offset alone costs 2.8% to 10% before any real error.
     - high
     - The kit's point at index X is compared with ours at X less the kit's PAD capacitance of that corner, and the load axis of every PAD table starts at the kit's smallest external load (0.01 pF).
     - FlowKitLoad.EachCornerReadsTheKitAtItsOwnPinCapacitance (two kit twins at 1.117 pF and 1.163 pF, where dropping the offset or taking the other corner's fails), FlowKitLoad.ShiftedTablesMatchAKitThatIncludesItsPin, and the kit-median figures of ``ixems check`` in ``make check``, whose detail names the pin capacitance used at each corner.
   * - R22
     - The budget counted more parallel decks than a two-core machine has, and the IBIS fault copies would simulate every IBIS deck again if they started before the IBIS decks were cached.
     - high
     - The note CI budget states the assumption, gives the two-core estimate from each stage's CPU time and the order that each run saw, and the sample is cut before a change of machine, never a check.
     - the note CI budget, written from the clean-clone run that it names (stage table with CPU times, two-core estimate, and the times at which the IBIS model ended and signoff's faults check began).
   * - R23
     - xres4v2 in the gpiov2 library would stretch signoff's logic step to about 745 ns and its walk past the time-out.
     - high
     - xres4v2 gets its own library files and signoff configuration, after a probe of its rate, one arc point and signoff's logic walk at ss.
     - not built yet: waits for xres4v2 (ixems:cells:xres4v2).
   * - R24
     - With no PAD capacitance in the library, OpenSTA puts none of the receiving gpiov2 on the board net, about 7% of a 5 ns path.
     - medium
     - sta/timed_path.tcl adds the receiving pad's measured PAD capacitance at that corner to the board net's set_load, and the README says so.
     - not built yet: waits for the timed paths (ixems:sta:timed_paths).

Fourth round
------------

The fourth review read the plan after the kit's Z-state threshold, the shared enable operating point, the timed paths at cold, the reports, the flow layout and xres4v2 were added.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R25
     - set_load on the board net gives that net's set_load precedence over its SPEF with no warning, so pad A would be timed at about 2 pF and the 33 ohm net would lose its ladder.
     - high
     - Pad B's measured PAD capacitance goes into the SPEF as a *CAP entry on B's PAD node, and no set_load is put on a net with parasitics.
     - not built yet: waits for the timed paths (ixems:sta:timed_paths).
   * - R26
     - The cold CI sample has no PAD to IN arc for the timed path's second pad.
     - high
     - The timed-path part adds PAD to IN at cold to the CI sample and measures its cost.
     - not built yet: waits for the timed paths (ixems:sta:timed_paths).
   * - R27
     - One operating point a deck cannot serve both enable edges: a falling point started from the rising state must first charge PAD through the holder.
     - high
     - One saved operating point for each direction and set of side levels, each from that direction's static levels, and a deck a direction whose edges start from it.
     - FlowSavedStart.EachDirectionStartsFromItsOwnState (two rising and two falling edges, each deck with its own state), FlowSavedStart.StateLackingANodeOrNotSolvedFailsTheDeck, FlowSavedStart.OperatingPointLackingANodeOrWithALatchOffItsRailFails, and FlowSavedStartRun.SharedStartAgreesWithAFreshOperatingPoint, which on the extraction at cold holds all four measures of the shared start against a fresh operating point within 0.5% and fails the pre-edge check of a falling edge started from the rising state.
   * - R28
     - A library that lacks the cell's function arc is read by OpenSTA with no message and times no path from OUT.
     - high
     - A corner's library of a cell is written only with its function arc; otherwise the arcs built there go into a library held back for the checks, and the corner's row gives every arc's figures.
     - the held-back figures of ``ixems check`` at tt and ss in ``make check`` (the disable arc judged in build/lib/CORNER/held, named by pads:liberty:tt/present and pads:liberty:ss/present); the cold library's header says that no kit table checked it.
   * - R29
     - A 10% bound on the whole timed path cannot see a board net that adds 0.23 ns.
     - high
     - The arrival and slew at pad B's PAD are figures of their own, and the terminated net's ladder gives about 0.7 ns of wire delay.
     - not built yet: waits for the timed paths (ixems:sta:timed_paths).
   * - R30
     - A deck state a deck cannot report a deck with one failed point, nor the decks that refinement adds.
     - low
     - The runs report gives each point its own state, and the plan records the decks of each pass.
     - The pool records each point of each deck in build/runs as it finishes, and ``ixems report`` counts every planned or added point once (the note Reports, Runs). ReportRuns.FailedDeckIsReportedFailedWithItsReasonBesideItsSimulatedPoint (a deck of two points whose second measure fails gives one point simulated and one failed with the measure's name), ReportRuns.CacheHitIsTakenFromTheCacheAndNotSimulated and ReportRuns.PlannedDeckThatThePoolNeverSawIsNotRunWithItsReason (a planned deck at a corner that no command ran), and the report item of ``make check`` on the CI samples.
   * - R31
     - Percentage bins put the ff misses and the plain limit off the axis.
     - low
     - Each histogram is binned in units of its own source's limit, from -3 to +3 in steps of 0.1, with underflow and overflow bins.
     - ``ixems report`` bins each point by its error over the limit that applies at that point (the note Reports, Histograms). ReportBins.JustUnderAtAndJustOverAnEdge, ReportBins.UnderflowAndOverflowTakeThePointsPastTheEnds, ReportBins.CountsSumToThePoints, ReportBins.IvPointAboveTenMilliampsUsesFivePercentAndBelowHalfAMilliamp, ReportWorst.EqualMagnitudesOfOppositeSignGiveOneWorstInEitherOrder, ReportWorst.UnequalValuesGiveTheLargerInEitherOrder, ReportHand.TenPointsGiveTheCountsMedianAndWorstOfAReading, and ReportFiles.MissingFileFailsWithItsName, ReportFiles.EmptyFileFailsWithItsName, ReportFiles.GarbledLineFailsWithTheFileAndLine and ReportFiles.NanWhereANumberBelongsFailsWithTheFileAndLine.
   * - R32
     - A disable deck cannot pass the 2% rail check before its edge, since its holder keeps PAD a tenth of the swing inside the rail.
     - low
     - A release is judged by its driven current instead: settled, of the driven sense and at least 0.5 mA, and below the header's share after the release.
     - FlowDisable.ReleaseJustInsideAndJustPastEachShare, FlowDisable.MissingOrNotANumberCurrentFails and FlowDisable.CurrentFallingTo0p09PercentIsReleasedAndOneStoppingAt0p11IsNot.
