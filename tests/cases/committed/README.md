# The committed library against the written one

cold_before_share.lib is the cold library that results/cold held from the clean-clone run at 7cd1004 until it was written again: its disable arc ends each release at a tenth of the driven current on a driver held on for 30 ns, and it has no enable arc and no zstate_leak_threshold_pct.

cold_written.lib was written by `ixems characterise --sample cells/sample_ci.toml --corner cold` on the code of commit beaaaf5, with the kit header's Z-state share and the saved starts.

Both are generated files, kept as written. tests/unit/test_check_committed.cpp judges the first against the second, and the disable tables of both against the direct runs that `ixems check --sample cells/sample_ci.toml --corner cold` made at the arc's unseen points on the same code.
