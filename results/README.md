# Committed results

report.md and the library under cold/ come from the build folder of one `.ci/run` on a clean clone of commit 7cd1004 (2026-12-21, 27.7 minutes on an eight-core machine), collected by `python3 tools/results_report.py BUILD`. The library was written by `ixems characterise --sample cells/sample_ci.toml --corner cold` on the C-only extraction of the kit's gpiov2 layout, with its parallel transistors merged, and the figures by `ixems check --sample cells/sample_ci.toml`. It holds the OUT to PAD fast arc, the disable arc from OE_N (its transitions written as zero) and the capacitance of the nineteen input pins to which the kit gives one. The cold library is extrapolated below the models' -40 C limit and says so in its header; its load axis starts at 0.01 pF.

No tt, ss or ff library is written. At tt and ss the builder compared the OUT to PAD tables with the kit's and left the arc out (tt fall_transition 14.1%, ss rise_transition 11.9%, against the 10% limit; report.md gives every class), and ff missed on an earlier grid; signoff/pending holds each corner's row. The tt and ss libraries that stood here before came from the unmerged netlist on loads from 1.18 pF, where the kit's three smallest columns lay outside the tables.

On the same grids as those earlier libraries, the merged netlist moved no entry by more than 0.14% (the note Liberty characterisation of the pads, Parallel transistors). Against the earlier cold library, whose grid differs, `python3 tools/table_moves.py` gives at most 1.80% (cell_rise), 0.42% (cell_fall), 1.67% (rise_transition) and 1.23% (fall_transition) at the 20 entries of the new table that lie between the earlier grid's points, which holds the earlier table's own interpolation error.

In the same run signoff's arcs check passed all 12 of its items on this library (642 s), and its logic check left open only the three items at cold that stand on signoff/pending as 'tool:' rows (904 s).

full/tt/ holds the report of the OUT to PAD fast arc at tt on the kit's shipped grid, from `ixems characterise --sample cells/sample_full.toml --corner tt`, which left the arc out as well.

icem/ holds the ICEM reports and the written supply-network netlist of the run at d57991c, with a README that names the commands.

ibis/ holds the IBIS buffer model and the -55 C file that `make check` wrote in the run at ddcec50 (the run at 7cd1004 wrote byte-identical files), with their reports, the output of their playback and a README that names the commands.

report.md gives the disable arc a settle share of 0.00: that run's code recorded no share for an arc whose output does not move. The code after it records the release delay's share of the wait before the released current is read.
