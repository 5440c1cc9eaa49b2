# Full tt run of the OUT to PAD fast arc

sky130_fd_io__top_gpiov2.lib here was written by `make characterise CORNER=tt` (that is `ixems characterise --sample cells/sample_full.toml --corner tt`, then `ixems check` on the same sample) at commit 0f93e69, with IXEMS_CACHE outside the work tree, on the eight-core machine beside other work. The library code has not changed since that commit. The run started from an empty cache and simulated 47 decks (about 15,630 simulated ns) in four stages, and its checks ran 2 more decks (596 ns).

## Grid

The table starts from the kit's shipped grid: 7 input transitions from 0.01 ns to 1.5 ns and 7 loads from 1.12721 pF to 551.117 pF. Refinement added the loads 6.49174, 9.52106, 34.26087, 52.94205, 205.5075 and 320.7107 pF in two passes, so the written tables are 7 x 13. The third pass, the last that the flow allows, left the worst centre error at 4.59% (10.9% after the first pass and 8.35% after the second). INP_DIS is held at 0, and level 1 at 0.01 ns and 1.13 pF differs by at most 0.68% (rise_transition).

## Figures

| figure | cell_rise | cell_fall | rise_transition | fall_transition | limit |
| --- | --- | --- | --- | --- | --- |
| median error against the kit's tt_025C_1v80_3v30 tables, at the 28 kit points inside our table | 3.84% | 5.28% | 5.17% | 4.59% | 10% |
| largest error at those points | 4.48% | 8.32% | 9.65% | 14.5% | none |
| worst error at 4 unseen points | 0.28% | 0.50% | 0.34% | 0.43% | 5% or 2 ps |

The kit indexes its PAD tables by the whole net capacitance, its own pin capacitance of 1.117 pF included, so our external load of 1.12721 pF sits at the kit's 2.244 pF. The 21 kit points at its three smallest loads (1.12721, 1.17888 and 1.49751 pF) lie below our table and are not compared.

ss, ff and cold were not run on the full grid.
