# ICEM model of the CI sample

These files come from the build folder (build/icem) of the `.ci/run` on a clean clone of commit d57991c, where `make check` ran `ixems icem --sample cells/sample_icem_generated.toml` and `ixems icem --sample cells/sample_icem.toml`.

| file | written by | what it holds |
| --- | --- | --- |
| sample_icem_generated.md | the first command | the generated networks fitted back, and the ideal source de-embedded through source_z1 and source_z2 |
| sample_icem.md | the second command | the VDDIO/VSSIO pair of gpiov2 at tt, driver off and PAD driven high, with Z and both models' errors at every swept point, and the bank of two pads de-embedded |
| sky130_fd_io__top_gpiov2.sp | the second command | the written ICEM supply-network netlist, which holds no subcircuit, because neither model of the pair held 10% (signoff/pending, ixems:icem:fit_gpio) |

The SVG plots and the JSON files with the de-embedded and probed currents stay in the build folder.
