BUILD ?= build
JOBS ?= 2
CMAKE_BUILD := $(BUILD)/cmake
IXEMS := $(CMAKE_BUILD)/ixems

.PHONY: all ixems characterise check plan clean

all: ixems

ixems:
	cmake -S . -B $(CMAKE_BUILD) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(CMAKE_BUILD) -j $(JOBS)

# The full run, in parts: make characterise CORNER=ss
characterise: ixems
	$(IXEMS) characterise --sample cells/sample_full.toml $(if $(CORNER),--corner $(CORNER))
	$(IXEMS) check --sample cells/sample_full.toml $(if $(CORNER),--corner $(CORNER))

plan: ixems
	$(IXEMS) plan --sample cells/sample_ci.toml

check: ixems
	BUILD=$(BUILD) bash tests/check.sh

clean:
	rm -rf $(BUILD)
