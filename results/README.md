# Committed results

report.md and tt/sky130_fd_io__top_gpiov2.lib come from the build folder of one `.ci/run` on a clean clone of commit f00f1c5 (2026-12-19, 44 minutes on an eight-core machine), collected by `python3 tools/results_report.py BUILD`. The library was written by `ixems characterise --sample cells/sample_ci.toml` on the C-only extraction of the kit's gpiov2 layout, and the figures by `ixems check --sample cells/sample_ci.toml`.

In the same run signoff's arcs check passed all 8 of its items on this library (587 s), and its logic check left open only the three items that stand on signoff/pending (1648 s).
