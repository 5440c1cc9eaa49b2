# IBIS buffer models of gpiov2

sky130_fd_io__top_gpiov2.ibs was written by `ixems ibis --sample cells/sample_ibis.toml`, and sky130_fd_io__top_gpiov2_cold.ibs by `ixems ibis --sample cells/sample_ibis_cold.toml`, in the `make check` of one `.ci/run` on a clean clone of commit ddcec50 (2026-12-21, with a fresh result cache), after the `ixems ibis --corner` processes of their columns. report.txt and report_cold.txt are those commands' output from the line that names the written file to its summary line, and playback.txt the output of the four `ixems playback --corner` processes that followed, from each one's first run line, with the clone's path left out. Runs of the same commands outside CI, on the code of commit c6398b6, wrote byte-identical files.

The main file holds one [Model] (gpiov2_pp_fast, the push-pull fast output), with typ, min and max columns from the tt, ss and ff_3v6 corners. Every table spans the widest column's -VDDIO to 2 VDDIO, -3.6 V to 7.2 V, and every column holds a value on every row. The -55 C file holds the same [Model] with a typ column from the cold corner and NA in min and max, and says in [Source] and [Notes] that it is extrapolated below the models' -40 C limit. Both run on the C-only extraction of the kit's layout, with its parallel transistors merged, that the Liberty libraries use. The note IBIS buffer model gives the method.

| table of the main file | rows | worst error between rows, against the sweep |
| --- | --- | --- |
| [Pulldown] | 19 of 433 sweep points | 0.931 mA (2.45% of the current there) at -0.575 V, min column |
| [Pullup] | 24 of 433 | 0.919 mA (1.84%) at 4.575 V below the rail, max column |
| [GND Clamp] | 23 of 277 | 4.93 mA (2.33%) at -1.05 V, max column |
| [POWER Clamp] | 23 of 145 | 0.871 mA (2.45%) at 1.175 V above the rail, max column |
| [Rising Waveform] to ground | 31 of 1356 samples | 16.4 mV at 7.07 ns, min column |
| [Rising Waveform] to VDDIO | 28 of 1356 | 14.5 mV at 1.56 ns, min column |
| [Falling Waveform] to ground | 22 of 1356 | 14.7 mV at 0.58 ns, max column |
| [Falling Waveform] to VDDIO | 32 of 1356 | 13.7 mV at 2.42 ns, typ column |

The I-V limit between rows is 5% or 0.5 mA, whichever is larger; the rows are placed at half of it, because the playback sums a driver table and both clamps. The waveform limit is 0.5% of VDDIO (16.5 mV at tt).

C_comp at tt is 1.957 pF from the AC run (capacitive from 10 MHz to 398 MHz) and 2.010 pF by charge over swing, 2.6% apart (limit 20%). The kit's Liberty gives PAD 1.117 pF, without the extraction's wiring. The VDDIO current peak over the four V-t edges is 31.7 mA at tt, 22.8 mA at ss, 43.0 mA at ff_3v6 and 43.5 mA at cold.

All 24 figures of report.txt and all 10 of report_cold.txt passed, and the second parser (pyibis-ami 10.1.0) read 395 values of the main file and 311 of the -55 C file, in 8 tables each, equal to ours. The playback against the transistor netlist (playback.txt) passed every figure:

| column | worst far-end crossing (limit 5% or 2 ps) | worst DC current between rows, high / low / tri-stated (limit 5% or 0.5 mA) |
| --- | --- | --- |
| typ (tt) | 4.82% (354 ps), falling edge, 20% | 0.49 mA / 0.97 mA / 14.2 mA on 1085 mA |
| min (ss) | 4.08% (407 ps), falling edge, 20% | 0.17 mA / 0.69 mA / 0.18 mA |
| max (ff_3v6) | 4.25% (235 ps), falling edge, 20% | 0.67 mA / 1.98 mA / 0.87 mA |
| cold, typ alone | 3.84% (206 ps), falling edge, 20% | 1.00 mA / 0.39 mA / 0.23 mA |

That run's signoff caught both IBIS faults. The push-pull slow [Model] is not here: it is built by `make ibis` into a file of its own, misses its playback and one settled level, and stands on signoff/pending (ixems:ibis:slow_model).
