BUILD ?= build
JOBS ?= $(shell nproc)
CMAKE_BUILD ?= $(BUILD)/cmake
IXEMS := $(CMAKE_BUILD)/ixems
VENV_IBIS := $(BUILD)/venv-ibis
# ccache where it is installed: signoff's fault copies then compile only the file that a patch
# touches (CI sets CCACHE_DIR to build/ccache and CCACHE_BASEDIR to /, so that a copy elsewhere
# finds the same entries)
CCACHE := $(shell command -v ccache 2> /dev/null)
CONFIGURE := cmake -S . -B $(CMAKE_BUILD) -DCMAKE_BUILD_TYPE=Release $(if $(CCACHE),-DCMAKE_CXX_COMPILER_LAUNCHER=$(CCACHE))

.PHONY: all ixems ixems-only extract characterise check plan kit-point relib report venv-ibis ibis playback icem icem-generated icem-networks synth synth-map synth-sta clean

all: ixems

ixems:
	$(CONFIGURE)
	cmake --build $(CMAKE_BUILD) -j $(JOBS)

# The command alone, without the unit tests: signoff's fault copies build it in a folder of their
# own (CMAKE_BUILD=build/cmake-fault), since the files of build/cmake name the original tree
ixems-only:
	$(CONFIGURE) > /dev/null
	cmake --build $(CMAKE_BUILD) --target ixems -j $(JOBS)

# C-only extraction of the kit's layout for every cell that names one; signoff's extractor writes build/extracted
extract: ixems-only
	@for cell in $$($(IXEMS) lvs-schematic); do \
	    rm -f build/extracted/$$cell.spice; \
	    signoff extract signoff/extract.toml $$cell; \
	    test -s build/extracted/$$cell.spice || { echo "extraction of $$cell failed"; exit 1; }; \
	done

# The full run, in parts: make characterise CORNER=ss. The plan goes into build/runs first, so that the
# report accounts for every planned point, and the report comes last whatever the checks gave
characterise: extract
	$(IXEMS) plan --sample cells/sample_full.toml $(if $(CORNER),--corner $(CORNER)) > /dev/null
	$(IXEMS) characterise --sample cells/sample_full.toml $(if $(CORNER),--corner $(CORNER))
	$(IXEMS) check --sample cells/sample_full.toml $(if $(CORNER),--corner $(CORNER)); status=$$?; \
	    $(IXEMS) report && exit $$status

# The error histograms and the runs report of what the commands wrote into build
report: ixems-only
	$(IXEMS) report

# The IBIS model, the extrapolated -55 C file and the slow model's file, then the second parser on
# each written file (make check runs the first two)
ibis: extract venv-ibis
	$(IXEMS) ibis --sample cells/sample_ibis.toml
	$(IXEMS) ibis --sample cells/sample_ibis_cold.toml
	$(IXEMS) ibis --sample cells/sample_ibis_slow.toml
	for file in sky130_fd_io__top_gpiov2 sky130_fd_io__top_gpiov2_cold sky130_fd_io__top_gpiov2_slow; do \
	    $(VENV_IBIS)/bin/python tests/ibis_parse.py $(BUILD)/ibis/$$file.ibs --ixems $(IXEMS) || exit 1; \
	done

# The IBIS file written again from the cache, then played back against the transistor netlist at
# every column, or at one: make playback CORNER=tt (the command of the two IBIS faults). Without
# CORNER the -55 C file is written and played back too
playback: ixems-only
	$(IXEMS) ibis --sample cells/sample_ibis.toml
	$(IXEMS) playback --sample cells/sample_ibis.toml $(if $(CORNER),--corner $(CORNER))
	$(if $(CORNER),,$(IXEMS) ibis --sample cells/sample_ibis_cold.toml)
	$(if $(CORNER),,$(IXEMS) playback --sample cells/sample_ibis_cold.toml)

# One direct OUT to PAD run at tt against an entry of the kit's own table, on the arcs record that
# make check or make characterise wrote (the command of the doubled-length fault)
kit-point: ixems-only
	$(IXEMS) kit-point --sample cells/sample_ci.toml $(if $(CORNER),--corner $(CORNER))

# The ICEM model into build/icem: the generated networks fitted back and the ideal source
# de-embedded (make icem-generated, the command of the Z1 and Z2 fault), then the GPIO's supply pair
# fitted, written and swept again from its file, and its bank of two pads de-embedded
icem: extract icem-generated
	$(IXEMS) icem --sample cells/sample_icem.toml

icem-generated: ixems-only
	$(IXEMS) icem --sample cells/sample_icem_generated.toml

# The generated networks' files in tests/cases/icem, written again from the samples' values
icem-networks: ixems-only
	$(IXEMS) icem-networks --sample cells/sample_icem_generated.toml
	$(IXEMS) icem-networks --sample cells/sample_icem.toml

# The libraries of the CI sample written again from the cache, without a new run where make check
# has run them (the command of the enable-sense fault, whose copy shares the cache)
relib: ixems-only
	$(IXEMS) characterise --sample cells/sample_ci.toml

plan: ixems-only
	$(IXEMS) plan --sample cells/sample_ci.toml

# pyibis-ami, the second IBIS parser that ctest's ibis.second_parser runs
venv-ibis: $(VENV_IBIS)/installed

$(VENV_IBIS)/installed:
	rm -rf $(VENV_IBIS)
	python3 -m venv $(VENV_IBIS)
	$(VENV_IBIS)/bin/python -m pip install --no-cache-dir --disable-pip-version-check --quiet pyibis-ami==10.1.0
	$(VENV_IBIS)/bin/python -c "import pyibisami.ibis.parser"
	touch $@

# The design of synth/ mapped by Yosys onto the pad library LIB and timed by OpenSTA with the kit's
# hd library, into build/synth: make synth LIB=build/lib/cold/sky130_fd_io__top_gpiov2.lib
CORE_LIB ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SYNTH := $(BUILD)/synth
NEED_LIB = @test -n "$(LIB)" || { echo "name the pad library: make $@ LIB=build/lib/CORNER/sky130_fd_io__top_gpiov2.lib"; exit 1; }

synth: synth-map synth-sta

synth-map:
	$(NEED_LIB)
	mkdir -p $(SYNTH)
	rm -f $(SYNTH)/gpio_loop.v $(SYNTH)/yosys.log
	PAD_LIB=$(LIB) CORE_LIB=$(CORE_LIB) NETLIST=$(SYNTH)/gpio_loop.v yosys -q -e '.*' -l $(SYNTH)/yosys.log -c synth/map.tcl
	python3 synth/check_mapping.py $(SYNTH)/gpio_loop.v

synth-sta:
	$(NEED_LIB)
	python3 sta/check_sta.py --pad-lib $(LIB) --core-lib $(CORE_LIB) --netlist $(SYNTH)/gpio_loop.v --log $(SYNTH)/sta.log

# The unit tests are built by tests/check.sh beside the extraction, off the critical path
check: ixems-only venv-ibis
	BUILD=$(BUILD) bash tests/check.sh

clean:
	rm -rf $(BUILD)
