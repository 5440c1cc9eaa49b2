# IXEMS

IXEMS characterises the sky130_fd_io pad cells with ngspice and writes timing, buffer and emission models from the same runs. It reads the kit's pad netlists, fills SPICE deck templates for every cell, mode, corner and table point, runs them through a two-worker pool with a result cache, and fits the measured values into a Liberty library, an IBIS buffer model and an ICEM supply-network model (the ICEM current-activity part follows). Every model is then held against fresh transistor-level runs that the fit never saw.

This release builds sky130_fd_io__top_gpiov2, its OUT to PAD arc in the push-pull fast mode and the enable and disable arcs from OE_N, characterised on a C-only extraction of the kit's own layout with its parallel transistors merged exactly (the note Liberty characterisation of the pads says why). The tables are indexed by the external load on PAD, from the kit's smallest, 0.01 pF. The enable and disable arcs start every edge from a saved operating point of its direction, and a release ends at the kit header's zstate_leak_threshold_pct. CI characterises the OUT to PAD and disable arcs at the tt, ss and extrapolated cold (-55 C) corners, and the enable arc and the input pins' capacitance at cold, but writes only the cold library: at tt and ss one table class of the OUT to PAD arc misses the kit's medians once the small loads are compared (tt fall_transition 14.1%, ss rise_transition 11.9%, limit 10%), and at ff the tables missed before. A library is written only with the cell's function arc (OUT to PAD), so no library is written at those corners and each stands on signoff/pending with its figures; the disable arc built at tt and ss, which meets the kit's medians there, is judged in a library held back for the checks (build/lib/CORNER/held), which no timer reads. Every library that CI writes is signed off by the same `signoff run` in CI. It also writes the IBIS buffer model of the push-pull fast output, with typ, min and max columns from tt, ss and ff_3v6, and the extrapolated -55 C file with a typ column alone, on the same extraction (the note IBIS buffer model gives the method); CI builds both files beside the Liberty corners and plays every column back against the transistor netlist. `make ibis` also builds the push-pull slow model into a file of its own, which misses its playback and stays outside CI. For ICEM (the note ICEM model), `ixems icem` fits a series R, L and C to each supply pair from an ngspice AC sweep by its three bands, recovers the known values of generated networks, and fits the VDDIO/VSSIO pair of the extraction at tt through its package leads; that pair's model misses its transistor sweep near resonance, so it is left out of build/icem/CELL.sp and stands on signoff/pending with its figures. It also de-embeds the internal current of a bank of two pads, and of an ideal source, from the current through a sense resistor, with our own FFT and Kz, and holds it against the current probed in the deck. CI runs all of it. What is not built yet is listed row by row in signoff/pending.

## Set-up and use

Two commands do all set-up on a fresh Debian machine that has the tools listed below.

| command | what it does |
| --- | --- |
| `make characterise` | the main job: builds `ixems`, extracts the kit's layout of each cell (`make extract`), plans, characterises the cells of cells/sample_full.toml at every corner of corners/sky130.toml, checks the written libraries and ends with the report (`ixems report`); `make characterise CORNER=ss` runs one corner, so the full run can be made in parts |
| `make check` | the tests: the CI sample (cells/sample_ci.toml) characterised with one process a corner side by side, each with its pin capacitance deck on a worker of its own, the IBIS model (cells/sample_ibis.toml) and the -55 C file (cells/sample_ibis_cold.toml) with one process a column beside them, the ICEM model (cells/sample_icem_generated.toml and cells/sample_icem.toml) beside them, their playback and the second parser, our own checks, which also judge the committed libraries of results/ against the ones just written, the report of every figure and run once they are all written, `signoff run signoff/pads.toml` started once the signed corner's library is written and run beside our own checks and the unit tests, the pending list, and a last line `N passed, M failed` |

`make ibis` builds the IBIS model of cells/sample_ibis.toml and the -55 C file of cells/sample_ibis_cold.toml into build/ibis on one process and then runs the second parser on each written file; `make check` builds the same files with one `ixems ibis --corner` process a column and a last `ixems ibis` a file that writes it from the cache, then plays back every column, one process a column. `make playback` writes the files again from the cache and plays back every column (`CORNER=tt` the tt column of the main file alone); it is also the command of the two IBIS faults, whose copies build the command alone in build/cmake-fault. `make kit-point` runs the direct run against the kit's table (the command of the doubled-length fault), and `make relib` writes the CI sample's libraries again from the cache (the command of the enable-sense fault). `make icem` builds the ICEM model of cells/sample_icem_generated.toml and cells/sample_icem.toml into build/icem, and `make check` runs the same commands beside the characterisation; `make icem-generated` runs the first alone (the command of the Z1 and Z2 fault), and `make icem-networks` writes the generated networks' files in tests/cases/icem again from the samples. `python3 tools/table_moves.py BEFORE.lib AFTER.lib` gives how far each table class of a library moved against an earlier one. `make synth LIB=build/lib/cold/sky130_fd_io__top_gpiov2.lib` maps the small design of synth/ onto the named pad library with Yosys, checks that every port lies on a pad, and times the mapped netlist with OpenSTA and the kit's sky130_fd_sc_hd library (the note Mapping a design onto the pads); `make check` runs it on the cold library, the one that CI writes. `make report` writes build/report again from what the last commands left in build.

`.ci/run` installs the Debian packages (CMake, g++, ccache, python3-venv, Eigen, Boost, GoogleTest, toml++, nlohmann/json, SQLite, OpenSSL) and calls `make check`, which also installs pyibis-ami from PyPI into build/venv-ibis.

The tools that the project needs and does not install are ngspice 45, OpenSTA (`sta`), Yosys, Magic (through signoff's extractor), the sky130A PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which also extracts the kit's layout (`signoff extract`). Only a last line `SIGNOFF PASS` from `signoff run signoff/pads.toml` means signed off. `SIGNOFF OPEN` means that every failed item stands on signoff/pending.

## The cache

Results are kept in an SQLite database keyed by the SHA-256 of the deck text, of every file the deck includes (followed through nested `.include` and `.lib` with the section) and of the whole `ngspice -v` output. It lives in `$IXEMS_CACHE` when set, else `$XDG_CACHE_HOME/ixems`, else `~/.cache/ixems`, and in `build/cache` when HOME is empty or unset. Keep it outside the work tree for long runs, so that they survive a fresh checkout. CI points it at a fresh folder, so that it runs ngspice itself.

## Commands

| command | output |
| --- | --- |
| `ixems lvs-schematic` | build/netlist/CELL.lvs.spice, the kit's closure with netlist/layout_match.toml applied, for the extractor's match; prints the cell names |
| `ixems corners --sample S` | the corners of the sample that hold an arc, one a line |
| `ixems plan --sample S` | every deck with its cost in simulated nanoseconds, the total, and the estimated minutes of each corner on its workers from the cell's measured `rate` in cells/pads.toml; build/runs/plan.STEM.json (plan.C.STEM.json with `--corner C`), every planned deck with its points, for the runs report; refuses a deck over `--bound`, a total over `--allowance` (ns) and a longest corner over `--allowance-minutes` |
| `ixems characterise --sample S [--corner C]` | build/netlist/CELL.spice (the extraction with netlist/substitutions.toml applied and its parallel transistors merged), build/lib/CORNER/CELL.lib, build/lib/CORNER/arcs.json (grids, side levels, pace and settle share of each arc); an arc whose tables miss the kit's medians is left out of the library, with the figures in its record, and a corner without the cell's function arc (OUT to PAD) gets no library, its other arcs going to build/lib/CORNER/held/CELL.lib for the checks alone; enable and disable arcs first solve their saved operating points (a power-up record and an operating point of each edge direction) for each set of side levels; with `--corner` its workers use build/run/CORNER, so corners can run side by side |
| `ixems check --sample S [--corner C] [--committed results]` | build/check/*.json; each figure with its limit and PASS or FAIL; an arc left out for the kit's medians must be named by a row of `--pending` (signoff/pending). With `--committed`, the library committed at results/CORNER/CELL.lib must stand where this run wrote one, hold the same arcs, pins, attributes and defines, give each pin capacitance within 5% of the written one and each table within the unseen points' limit of the same direct runs (build/check/committed.json) |
| `ixems ibis --sample S` | build/ibis/CELL.ibs (or the entry's `file`) with one [Model] for each [[ibis]] entry of the sample (typ, min and max columns, or a typ column alone where the entry names neither min nor max), and build/check/ibis.json (ibis.FILE.json for a named file) with the figures that hold each kind of IBIS value against a second simulation; its workers use build/run/ibis. With `--corner C` it runs only the decks of the column at corner C into the cache and writes no file |
| `ixems kit-point --sample S [--corner C]` | one direct run of an arc for each [[kit_point]] of the sample, held against one entry of the kit's own table (limit 10%), on the arcs record of a written library; build/check/kit_point.json |
| `ixems playback --sample S [--corner C]` | reads build/ibis/CELL.ibs back, plays each [Model] at each column (or at C) into the unseen load and at DC beside the transistor netlist, and writes build/check/playback.json (playback.C.json with `--corner C`) with the worst crossing and I-V errors; the transistor's I-V reference is the sweeps of `ixems ibis`, from the cache |
| `ixems ibis-read FILE` | every table of an .ibs file as our reader reads it, as JSON |
| `ixems icem --sample S` | the [[network]] entries of the sample swept from their files and fitted back (limit 5% on each of R, L and C); each supply pair of each [[icem]] entry at each corner and driver state swept through its package leads, fitted, written as a subcircuit into build/icem/fit, swept again from that file and compared with the transistor sweep at every point (limit 10% in complex impedance and in magnitude); build/icem/CELL.sp with the models that held, build/icem/CELL.json with every model's values, bands and point errors, an SVG of Z(f) a model; each [[deembedding]] entry's Z1 and Z2 fitted, Rm sized, its bank run and its internal current de-embedded and held against the probe (limit 5% of the peak), with an SVG of each; build/icem/STEM.md, STEM.figures.json and STEM.deembedding.json, named by the sample's stem; a model that missed must be named by a row of `--pending`; its workers use build/run/icem |
| `ixems icem-networks --sample S` | writes the file of each [[network]] entry (a series R, L and C as a subcircuit) |
| `ixems report` | build/report/report.md with a histogram of the signed point errors of each table class, corner and source (Liberty kit points, unseen points and refinement centres, IBIS playback crossings, I-V points and read-back, ICEM sweeps and de-embedding), in units of each point's own limit, with an SVG a class and corner; build/report/runs.md and runs.json with every planned or added point simulated, cached, failed or not run and the totals of each state; fails on a missing, empty or garbled figure file, a Liberty source with no point and no recorded reason, a planned point in no state and a point counted twice (the note Reports) |

Options common to all: `--cells`, `--corners`, `--substitutions`, `--decks`, `--build`, `--workers` (default 2), `--launcher` (a prefix that starts each ngspice run, such as a cluster's job launcher; tested here only empty) and `--max-decks`.

Every command that runs decks (`characterise`, `check`, `kit-point`, `ibis`, `playback`, `icem`) keeps a record of them in build/runs/COMMAND[.CORNER].STEM.json, one file a process, with each point's state, its deck's cost and the deck's ngspice CPU and wall seconds; `ixems report` reads them. `make check` clears build/runs at its start.

## Layout

| folder | contents |
| --- | --- |
| src/ | C++ sources, one folder per stage (config, netlist, deck, engine, liberty, ibis, icem, check, report, flow). src/flow only orders the stages of each command (which decks, in which order, which file is written), and flow/setup holds what the commands share. Each model folder holds its own deck builders and result readers: src/liberty the arc, enable, disable, pin-charge and PAD to IN decks and the grid refinement, src/ibis its decks, job and playback decks, src/icem the supply AC and bank decks. The text that several models share (supplies, static pins, power-up, latch nodesets, port order) is in src/deck, and the library checks and the logic stand-in are in src/check. src/engine also keeps each command's record of runs, and src/report reads the figure files and records into the histograms and the runs report. No flow file includes another flow file's header but flow/setup.hpp |
| decks/ | SPICE deck templates |
| cells/, corners/ | the cell list, the samples and the corner file |
| netlist/ | the device substitution table and the layout-match table |
| synth/, sta/ | the design mapped onto the pads with its Yosys script and mapping check, and the OpenSTA script with the check of its log |
| tools/ | the generators of committed files (the layout-match table, the results report) and the report of signoff's ngspice times |
| signoff/ | pads.toml, the locked pads.limits.toml, pending |
| tests/ | unit tests, test inputs (cases/), files from elsewhere (fixtures/), fault patches (faults/) |
| results/ | small committed Liberty samples with the report that names their command, its histograms as text and the runs totals |
| doc/ | design notes and the design review table |

## The second IBIS parser

Every IBIS file that we write is also read by a parser we did not write. pyibis-ami (imported as pyibisami) stands in for pybis, because the PyPI package named pybis is an unrelated client and no pybis parser can be installed from there. `make venv-ibis` installs pyibis-ami into build/venv-ibis, and the ctest entry ibis.second_parser runs tests/ibis_parse.py, which holds every I-V table, C_comp, [Ramp] and package value that pyibis-ami reads from tests/cases/ibis/sample.ibs against the JSON of `ixems ibis-read FILE`, and `make check` runs it on the file that CI has just written. pyibis-ami skips [Rising Waveform] and [Falling Waveform], so the waveform values are checked only by the round-trip tests of our own reader.
