# Committed results

report.md and the libraries under tt/, ss/ and cold/ come from the build folder of one `.ci/run` on a clean clone of commit 578aadf (2026-12-20, 52 minutes on an eight-core machine), collected by `python3 tools/results_report.py BUILD`. The libraries were written by `ixems characterise --sample cells/sample_ci.toml --corner CORNER` on the C-only extraction of the kit's gpiov2 layout, and the figures by `ixems check --sample cells/sample_ci.toml`. The cold library is extrapolated below the models' -40 C limit and says so in its header. No ff library is written (signoff/pending gives its medians).

No library here holds the enable arc from OE_N, which CI does not build; its figures, from a run outside CI, are in the note Liberty characterisation of the pads (The enable arc).

In the same run signoff's arcs check passed all 24 of its items on these libraries (860 s), and its logic check left open only the nine items (three at each corner) that stand on signoff/pending as 'tool:' rows (2360 s).

full/tt/ holds the OUT to PAD fast arc at tt on the kit's shipped grid, from `make characterise CORNER=tt`, with its own report.

ibis/ holds the IBIS buffer model that `make check` wrote in the clean-clone run of commit 484e86a, with its report, the output of its playback at tt and a README that names the commands.
