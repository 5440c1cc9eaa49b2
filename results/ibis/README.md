# IBIS buffer model of gpiov2

sky130_fd_io__top_gpiov2.ibs was written by `ixems ibis --sample cells/sample_ibis.toml` in the `make check` of one `.ci/run` on a clean clone of commit 484e86a (2026-12-20, with a fresh result cache), after the three `ixems ibis --corner` processes of its columns. report.txt is that command's output from the line that names the written file to its summary line, and playback.txt the output of the `ixems playback --corner tt` that followed it, from its first run line, with the clone's path left out. A run of the same command outside CI, on the code of the same commit, wrote a byte-identical file.

The file holds one [Model] (gpiov2_pp_fast, the push-pull fast output), with typ, min and max columns from the tt, ss and ff_3v6 corners, all run on the C-only extraction of the kit's layout that the Liberty libraries use. The note IBIS buffer model gives the method.

| table | rows | worst error between rows, against the sweep |
| --- | --- | --- |
| [Pulldown] | 24 of 397 sweep points | 1.97 mA (2.35% of the current there) at 0.925 V, max column |
| [Pullup] | 24 of 397 | 0.682 mA (2.26%) at 1.325 V above the rail, max column |
| [GND Clamp] | 24 of 265 | 1.98 mA (1.95%) at -0.95 V, max column |
| [POWER Clamp] | 24 of 133 | 0.181 mA at 0.8 V above the rail, min column |
| [Rising Waveform] to ground | 30 of 1356 samples | 16.4 mV at 7.07 ns, min column |
| [Rising Waveform] to VDDIO | 27 of 1356 | 14.7 mV at 1.45 ns, typ column |
| [Falling Waveform] to ground | 22 of 1356 | 14.7 mV at 0.59 ns, max column |
| [Falling Waveform] to VDDIO | 32 of 1356 | 13.2 mV at 2.92 ns, typ column |

The I-V limit between rows is 5% or 0.5 mA, whichever is larger; the rows are placed at half of it, because the playback sums a driver table and both clamps. The waveform limit is 0.5% of VDDIO (16.5 mV at tt).

C_comp at tt is 1.957 pF from the AC run (capacitive from 10 MHz to 398 MHz) and 2.010 pF by charge over swing, 2.6% apart (limit 20%). The kit's Liberty gives PAD 1.117 pF, without the extraction's wiring. The VDDIO current peak over the four V-t edges is 31.4 mA at tt, 22.8 mA at ss and 43.0 mA at ff_3v6.

All 24 figures of report.txt passed, and the second parser (pyibis-ami 10.1.0) read 423 values in 8 tables equal to ours. The playback of the typ column against the transistor netlist (playback.txt) passed its four figures: the worst far-end crossing was 4.79% (351 ps, the falling edge's 20% crossing, limit 5% or 2 ps), and the worst DC currents between rows were 0.59 mA (high), 1.27 mA (low) and 7.35 mA on 537 mA (tri-stated), each within 5% or 0.5 mA. That run's signoff caught both IBIS faults.
