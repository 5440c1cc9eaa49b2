# Committed results

report.md and the library under cold/ come from the build folder of one `.ci/run` on a clean clone of commit 3c77269 (2026-12-22, 30.8 minutes on an eight-core machine, with a fresh result cache), collected by `python3 tools/results_report.py BUILD`. The library was written by `ixems characterise --sample cells/sample_ci.toml --corner cold` on the C-only extraction of the kit's gpiov2 layout, with its parallel transistors merged, and the figures by `ixems check --sample cells/sample_ci.toml`. It holds the OUT to PAD fast arc, the three_state_enable and three_state_disable arcs from OE_N (the disable arc's transitions written as zero, and each release ended where the current falls to the header's zstate_leak_threshold_pct, 0.1%, which the library writes with its define) and the capacitance of the nineteen input pins to which the kit gives one. The cold library is extrapolated below the models' -40 C limit and says so in its header; its load axis starts at 0.01 pF, and its cell says that no kit table checked its tables.

Every figure of that run's `make check` passed (578 passed, 0 failed), among them its judgement of this library (`ixems check --committed results`; the note Liberty characterisation of the pads, The committed library), which the run wrote byte-identical: the same arcs, pins, attributes and defines, the same capacitances, and tables that held the direct runs at the unseen points, the disable arc within 1.52% (cell_fall) and 1.38% (cell_rise), the enable arc within 1.40% and the OUT to PAD arc within 1.86% (limit 5%). Its OUT to PAD tables and pin capacitances are the same, entry for entry, as those of the library of the run at 7cd1004.

No tt, ss or ff library is written. At tt and ss the builder compared the OUT to PAD tables with the kit's and left the arc out (tt fall_transition 14.1%, ss rise_transition 11.9%, against the 10% limit; report.md gives every class), and ff missed on an earlier grid; signoff/pending holds each corner's row. The disable arc built at tt and ss is judged in the library held back for the checks: kit medians cell_rise 4.93% and cell_fall 9.92% at tt, 3.91% and 0.54% at ss (limit 10%), and unseen points within 1.06% at tt and 0.54% at ss (limit 5%).

On the grids of the earlier libraries of the unmerged netlist, the merged netlist moved no OUT to PAD entry by more than 0.14% (the note Liberty characterisation of the pads, Parallel transistors). Against the earlier cold library of the unmerged netlist, whose grid differs, `python3 tools/table_moves.py` gives at most 1.80% (cell_rise), 0.42% (cell_fall), 1.67% (rise_transition) and 1.23% (fall_transition) at the 20 entries of this library's OUT to PAD table that lie between the earlier grid's points (measured on the library of the run at 7cd1004, whose OUT to PAD entries these are), which holds the earlier table's own interpolation error.

In the same run signoff's arcs check passed all 20 of its items on this library (879 s; it does not simulate three_state_disable tables), its logic check left open only the three items at cold that stand on signoff/pending as 'tool:' rows (1002 s), and its faults check caught all 5 of its faults (206 s).

full/tt/ holds the report of the OUT to PAD fast arc at tt on the kit's shipped grid, from `ixems characterise --sample cells/sample_full.toml --corner tt`, which left the arc out as well.

icem/ holds the ICEM reports and the written supply-network netlist of the run at d57991c, with a README that names the commands.

ibis/ holds the IBIS buffer model and the -55 C file that `make check` wrote in the run at ddcec50 (the runs at 7cd1004 and 3c77269 wrote byte-identical files), with their reports, the output of their playback and a README that names the commands.
