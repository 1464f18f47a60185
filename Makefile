# Entry points: `make run` runs the main job (runs/ci.toml), `make test` runs every test.
BUILD := build/cmake
FARWIRE := $(BUILD)/farwire
export CCACHE_BASEDIR := $(CURDIR)
export CCACHE_DIR ?= $(CURDIR)/build/ccache
export CCACHE_NOHASHDIR := 1

.PHONY: setup build run study test clean

setup:
	scripts/timed setup scripts/install-packages

build: setup
	scripts/timed configure cmake -S . -B $(BUILD) -G Ninja -DCMAKE_BUILD_TYPE=RelWithDebInfo
	scripts/timed build cmake --build $(BUILD)

run: build
	scripts/timed run $(FARWIRE) all runs/ci.toml

study: build
	$(FARWIRE) extract --kit sky130A
	$(FARWIRE) ladder --kit sky130A
	$(FARWIRE) study --kit sky130A --corner tt_025C_1v80

test: run
	scripts/timed unit-tests ctest --test-dir $(BUILD) --output-on-failure -j 4
	scripts/timed signoff-sky130_study signoff run signoff/sky130_study.toml
	scripts/timed signoff-ihp_study signoff run signoff/ihp_study.toml
	scripts/timed signoff-sky130 signoff run signoff/sky130.toml
	scripts/timed signoff-sky130_bus signoff run signoff/sky130_bus.toml

clean:
	rm -rf build
