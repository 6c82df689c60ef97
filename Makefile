CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MEASURE := $(filter-out measure/pllmeas.cpp measure/%_test.cpp,$(wildcard measure/*.cpp))
MEASURE_TESTS := $(patsubst measure/%.cpp,build/bin/%,$(wildcard measure/*_test.cpp))
# signoff starts its runs in the order of the rows, so with a few jobs a core the loop bench, whose rows
# come last, waited for the mismatch samples and then ran alone. With eight jobs a core every run starts at
# once, the bench scripts still hold one ngspice slot per core (bench/machine.py), and the loop bench's
# band search, fit and settling run take the next free slot ahead of the rest. signoff/mica_lock.toml
# sets patience for the time the waiting benches spend.
CORES := $(shell nproc)
SIGNOFF_JOBS ?= $(shell echo $$(( $(CORES) * 8 )))

# Each part adds its own targets to ALL and UNIT.
ALL := build/bin/pllmeas $(MEASURE_TESTS)
UNIT := $(MEASURE_TESTS)

.PHONY: all lock test unit signoff tables crossings layout-plot clean

-include rtl/rtl.mk
-include model/model.mk
-include bench/bench.mk
-include flow/flow.mk

# PYTHON PACKAGES
# gdstk and matplotlib come from PyPI into build/venv, so that HOME stays untouched. Each target
# that needs one of them depends on its stamp.
VENV_PYTHON := build/venv/bin/python

$(VENV_PYTHON):
	/usr/bin/python3 -m venv build/venv

build/venv/gdstk.stamp: | $(VENV_PYTHON)
	$(VENV_PYTHON) -m pip install --quiet gdstk==1.0.2
	touch $@

build/venv/matplotlib.stamp: | $(VENV_PYTHON)
	$(VENV_PYTHON) -m pip install --quiet matplotlib
	touch $@

# LAYOUT
# The script also writes the LVS copy of the schematic, without its estimated wire loads.
ALL += build/gds/pfd.gds build/gds/cp.gds

build/gds/pfd.gds build/lvs/pfd.spice build/gds/cp.gds build/lvs/cp.spice &: layout/pfd_cp.py netlist/pfd.spice netlist/cp.spice build/venv/gdstk.stamp
	$(VENV_PYTHON) layout/pfd_cp.py

# The pump's extraction with its fingers joined into the schematic's devices (layout/cp_devices.py says
# why), which the models configuration simulates.
ALL += build/extracted/cp_devices.spice

build/extracted/cp_devices.spice: build/gds/cp.gds build/lvs/cp.spice layout/cp_devices.py signoff/cp.toml
	signoff extract signoff/cp.toml cp
	python3 layout/cp_devices.py build/extracted/cp.spice build/lvs/cp.spice $@

# The committed pictures of the layouts, rendered with KLayout's module.
layout-plot: build/gds/pfd.gds build/gds/cp.gds
	$(PYTHON_EXE) layout/render.py build/gds/pfd.gds doc/plots/pfd_layout.png
	$(PYTHON_EXE) layout/render.py build/gds/cp.gds doc/plots/cp_layout.png

all: $(ALL)

build/bin/pllmeas: $(MEASURE) measure/pllmeas.cpp $(wildcard measure/*.hpp)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Imeasure $(MEASURE) measure/pllmeas.cpp -o $@

build/bin/%_test: $(MEASURE) measure/%_test.cpp $(wildcard measure/*.hpp) | build/bin/pllmeas
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Imeasure $(MEASURE) measure/$*_test.cpp -o $@

# MAIN JOB
# signoff sim prints nothing until the bench ends, so the bench's own log is shown as it grows.
# signoff sim also exits 1 while any loop row is unmeasured, and model_agreement stays unmeasured
# until the loop model exists, so the target passes when every lock row is met.
lock: all
	@log=build/signoff/mica_lock.sim.loop/spec/loop/tt_27C_1v80/command.log; \
	rm -f $$log build/lock.txt; \
	signoff sim signoff/mica_lock.toml loop --corner tt_27C_1v80 > build/lock.txt 2>&1 & sim=$$!; \
	while [ ! -f $$log ] && kill -0 $$sim 2>/dev/null; do sleep 1; done; \
	if [ -f $$log ]; then tail -n +1 -f --pid=$$sim $$log; fi; \
	wait $$sim; status=$$?; \
	cat build/lock.txt; \
	if [ $$status -ne 0 ]; then \
	  grep -q '^row lock_' build/lock.txt || exit 1; \
	  if grep '^row lock_' build/lock.txt | grep -qv '^row [a-z_]*, met'; then exit 1; fi; \
	  echo "make lock: every lock row is met; signoff sim ended with $$status for the rows above that are not"; \
	fi

tables:
	bash tables/make_tables.sh

# Each block's shortest bench at the crossings of the specification's ranges, into doc/crossings.md.
crossings:
	bash bench/crossings.sh

# CI
unit: all
	@status=0; for test in $(UNIT); do $$test || status=1; done; exit $$status

# The configurations run side by side, so that the drawn cells' own runs do not add to the models
# configuration's time. Their logs go to build/signoff/NAME.log and are printed in turn.
signoff: all
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run -j $(SIGNOFF_JOBS) $$config > build/signoff.$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/signoff.$$(basename $$config .toml).log; done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

test: unit signoff

clean:
	rm -rf build
