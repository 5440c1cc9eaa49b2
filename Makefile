BUILD ?= build
JOBS ?= $(shell nproc)
CMAKE_BUILD := $(BUILD)/cmake
IXEMS := $(CMAKE_BUILD)/ixems

.PHONY: all ixems extract characterise check plan clean

all: ixems

ixems:
	cmake -S . -B $(CMAKE_BUILD) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(CMAKE_BUILD) -j $(JOBS)

# C-only extraction of the kit's layout for every cell that names one; signoff's extractor writes build/extracted
extract: ixems
	@for cell in $$($(IXEMS) lvs-schematic); do \
	    rm -f build/extracted/$$cell.spice; \
	    signoff extract signoff/extract.toml $$cell; \
	    test -s build/extracted/$$cell.spice || { echo "extraction of $$cell failed"; exit 1; }; \
	done

# The full run, in parts: make characterise CORNER=ss
characterise: extract
	$(IXEMS) characterise --sample cells/sample_full.toml $(if $(CORNER),--corner $(CORNER))
	$(IXEMS) check --sample cells/sample_full.toml $(if $(CORNER),--corner $(CORNER))

plan: ixems
	$(IXEMS) plan --sample cells/sample_ci.toml

check: ixems
	BUILD=$(BUILD) bash tests/check.sh

clean:
	rm -rf $(BUILD)
