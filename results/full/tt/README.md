# Full tt run of the OUT to PAD fast arc

`ixems characterise --sample cells/sample_full.toml --corner tt --workers 4`, the first step of `make characterise CORNER=tt`, ran on the code of commit 7b37edf, whose Liberty flow is that of commit 8633873, on the prepared extraction with its parallel transistors merged, with IXEMS_CACHE outside the work tree, on four workers of the eight-core machine beside other runs. It simulated 42 decks in 42.5 minutes of wall time and 8,857 s of user CPU time. No library was written: the builder's comparison with the kit's tables left the arc out, so this folder holds no .lib, and `ixems check` was not run on it.

## Grid

The run started from the kit's 7 input transitions (0.01 to 1.5 ns) and its 7 external loads, the kit's PAD index less its own PAD capacitance (0.01, 0.0617, 0.380, 2.345, 14.46, 89.19 and 550 pF). Three refinement passes, the most that the flow allows, made the loads 0.01, 0.06167, 0.3803, 2.345, 8.404, 14.46, 33.14, 51.82, 89.19, 204.4, 319.6, 550 pF and left the worst centre error at 5.18% (12% after the first pass and 9.27% after the second). INP_DIS was held at 0; level 1 at 0.01 ns and 0.01 pF differs by at most 1.94% (rise_transition).

## Figures

| figure | cell_rise | cell_fall | rise_transition | fall_transition | limit |
| --- | --- | --- | --- | --- | --- |
| median error against the kit's tt_025C_1v80_3v30 tables, at the 49 kit points inside the table | 2.33% | 6.96% | 3.61% | 13.9% | 10% |

fall_transition misses (largest entry 15.4%), so the arc is left out and signoff/pending (ixems:liberty:full_run) holds the figures. The library here before this run came from the unmerged netlist on loads that started at 1.12721 pF, where the kit's three smallest columns lay outside the table; its medians at the 28 kit points inside were 3.84%, 5.28%, 5.17% and 4.59%.

ss, ff and cold were not run on the full grid.
