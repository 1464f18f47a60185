# Entry points: `make run` runs the main job (runs/ci.toml), `make test` runs every test.
BUILD := build/cmake
FARWIRE := $(BUILD)/farwire
export CCACHE_BASEDIR := $(CURDIR)
export CCACHE_DIR ?= $(CURDIR)/build/ccache
export CCACHE_NOHASHDIR := 1

SIGNOFF := sky130_study ihp_study sky130 sky130_bus
# ccache hashes the locale into its keys, so the build runs without it, as scripts/fault-build does.
NO_LOCALE := env -u LANG -u LC_ALL -u LC_CTYPE -u LC_MESSAGES

.PHONY: setup build run study test unit-tests signoff clean $(addprefix signoff-,$(SIGNOFF))

setup:
	scripts/timed setup scripts/install-packages

build: setup
	scripts/timed configure cmake -S . -B $(BUILD) -G Ninja -DCMAKE_BUILD_TYPE=RelWithDebInfo
	scripts/timed build $(NO_LOCALE) cmake --build $(BUILD)

run: build
	scripts/timed run $(FARWIRE) all runs/ci.toml

study: build
	$(FARWIRE) extract --kit sky130A
	$(FARWIRE) ladder --kit sky130A
	$(FARWIRE) study --kit sky130A --corner tt_025C_1v80

# The unit tests first, then the signoff configurations side by side, each in its own
# build/signoff/NAME. -k lets every configuration finish and print before a failure fails the test.
test: run
	$(MAKE) unit-tests
	$(MAKE) -k -j $(words $(SIGNOFF)) --output-sync=target signoff

unit-tests:
	scripts/timed unit-tests ctest --test-dir $(BUILD) --output-on-failure -j 4

signoff: $(addprefix signoff-,$(SIGNOFF))

$(addprefix signoff-,$(SIGNOFF)): signoff-%:
	scripts/timed signoff-$* signoff run signoff/$*.toml

clean:
	rm -rf build
