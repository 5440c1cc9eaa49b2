Liberty characterisation of the pads
====================================

This note covers how the OUT to PAD tables of sky130_fd_io__top_gpiov2 are made and judged. It gives the reasons for three choices that a reader of the specification would not expect: the netlist is an extraction of the kit's layout, the kit's tables are read at our load plus the kit's own PAD capacitance, and the ngspice options are looser in one respect than signoff's.

Flow
----

``make extract`` writes the layout-match schematic (``ixems lvs-schematic``) and runs ``signoff extract signoff/extract.toml CELL``, which extracts the kit's GDS with Magic (C only) and writes build/extracted/CELL.spice. ``ixems characterise`` applies netlist/substitutions.toml to that file and writes build/netlist/CELL.spice, which is also the ``netlist`` that signoff simulates. It then fills decks/arc.sp for every point of the sample's grid, one deck per input transition, and runs the decks through the pool and the cache.

Each point is one transient. The power-up pins rise at 1 ns and 2 ns, the input rises at 10 ns and falls once the output has settled, and the four measures (cell_rise, cell_fall, rise_transition, fall_transition) are taken at the thresholds of the kit's Liberty header, on each pin's own rail (OUT on VCCHIB, PAD on VDDIO). The input is a straight ramp whose 20% to 80% time is the table's input transition.

Refinement
----------

After each pass the builder runs a direct point at the centre of every cell of the grid. Where bilinear interpolation misses the direct value by more than half the limit (2.5% or 1 ps), the cell gains a row, a column or both. The axis is chosen per missed table class from the curvature of the three nearest grid values along each axis: each axis whose estimated midpoint error is at least half the larger one is split. A cell whose four corners are unchanged since it passed is not run again, because its centre error cannot change. There are at most three passes.

The checks then run four unseen points, one third of the way into the first and the last interval of each axis, and assert that none of them is a refinement point.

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

The kit's load convention
-------------------------

The kit indexes its PAD tables by the whole net capacitance, its own 1.117 pF pin capacitance included: the power tables of the same arc start at 0.01 pF and end at 550 pF, and the delay tables at 1.12721 pF and 551.117 pF. OpenSTA sums a bidirectional pin's own capacitance into the load of its net (a 5 pF set_load on the kit's gpiov2 gives a load of 6.1172 pF in report_checks). Our library writes no PAD capacitance yet, so our index is the external load, and the kit median reads the kit's table at our load plus 1.117 pF, which compares the two at one external load. When the PAD capacitance is written, our index must become the whole net capacitance as well.

Simulator settings
------------------

The arc decks use ``.option noinit klu method=gear reltol=1e-3`` and a largest step of 50 ps. signoff's decks add ``trtol=0.5``, ``chgtol=1e-16`` and ``abstol=2.93e-10``, which made our transients about five times slower. The same deck on the schematic netlist at 0.01 ns and 1.18 pF gave, with signoff's settings and with ours, cell_rise 2.2736 ns and 2.2808 ns, cell_fall 2.3157 ns and 2.3343 ns, and rise_transition 0.7906 ns and 0.7922 ns. The largest difference, 0.8%, is well inside the 5% that signoff's arcs check allows, and that check passed on the tables made this way. A largest step of 200 ps moved cell_rise by 1.6%, so it was not used.

The logic stand-in
------------------

signoff's logic check cannot serve two items of the pad (signoff/pending has the rows). The stand-in deck (decks/standin_logic.sp) tri-states the driver, holds PAD through 2 kohm first to VDDIO while OUT is low and then to ground while OUT is high, 20 ns each, and loads TIE_HI_ESD and TIE_LO_ESD with 100 kohm to the opposite rail. Each node must end within 10% of the swing of its rail. The pull starts only after the power-up, because a pad pulled high from time zero stalls the extracted netlist's transient in its first steps.
