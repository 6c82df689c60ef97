# LOOP MODEL
MODEL_CORE := model/params.cpp model/analog.cpp model/loop.cpp model/linear.cpp model/figures.cpp model/runs.cpp
MODEL_LOGIC := model/logic.cpp model/session.cpp
MODEL_HEADERS := $(wildcard model/*.hpp)
MODEL_RTL := $(wildcard rtl/*.sv)
MODEL_VERILATED := build/model/logic
VERILATOR_ROOT_DIR = $(shell verilator --getenv VERILATOR_ROOT)

ALL += build/bin/model_test
UNIT += build/bin/model_test

build/bin/model_test: $(MODEL_CORE) model/model_test.cpp $(MODEL_HEADERS) measure/check.hpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Imodel $(MODEL_CORE) model/model_test.cpp -o $@


ALL += build/bin/mica_model build/bin/logic_bench

# Verilator builds the logic with two jobs into its own folder; both tools link the archive.
$(MODEL_VERILATED)/Vmica_lock_logic__ALL.a: $(MODEL_RTL)
	@mkdir -p $(@D)
	verilator --cc --build -j 2 -O3 --top-module mica_lock_logic -Mdir $(MODEL_VERILATED) $(MODEL_RTL) \
	  > $(MODEL_VERILATED).log 2>&1 || { cat $(MODEL_VERILATED).log; exit 1; }
	@touch $@

MODEL_LINK = -I$(MODEL_VERILATED) -isystem $(VERILATOR_ROOT_DIR)/include -isystem $(VERILATOR_ROOT_DIR)/include/vltstd
MODEL_LIBS = $(MODEL_VERILATED)/Vmica_lock_logic__ALL.a $(MODEL_VERILATED)/libverilated.a -pthread

build/bin/mica_model: $(MODEL_CORE) $(MODEL_LOGIC) model/mica_model.cpp $(MODEL_HEADERS) $(MODEL_VERILATED)/Vmica_lock_logic__ALL.a
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Imodel $(MODEL_LINK) $(MODEL_CORE) $(MODEL_LOGIC) model/mica_model.cpp $(MODEL_LIBS) -o $@

build/bin/logic_bench: $(MODEL_CORE) $(MODEL_LOGIC) model/logic_bench.cpp $(MODEL_HEADERS) $(MODEL_VERILATED)/Vmica_lock_logic__ALL.a
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Imodel $(MODEL_LINK) $(MODEL_CORE) $(MODEL_LOGIC) model/logic_bench.cpp $(MODEL_LIBS) -o $@

# CORNER SETS
# The logic bench's sets from model bench runs, each a corner's run folder or a signoff sim --out folder.
MODEL_RUNS ?= build/signoff/mica_lock.sim.model

.PHONY: corner-sets
corner-sets:
	python3 tests/cases/make_params.py $(MODEL_RUNS)

# MODEL PLOTS
# Run by hand, not in CI: the lock transient and the phase noise by source of the tt parameter file.
.PHONY: model-plots
model-plots: build/bin/mica_model build/venv/matplotlib.stamp
	@mkdir -p build/model/plots
	build/bin/mica_model tests/cases/model_tt.par --plots build/model/plots
	build/venv/bin/python doc/plot_model.py build/model/plots

# DETECTOR COMPARISON
# Run by hand, not in CI: the detector cases with edge blocking and with a plain detector on
# tests/cases/detector_CORNER.par, side by side in build/detector_comparison/comparison.md.
.PHONY: detector-comparison
detector-comparison: build/bin/mica_model
	python3 bench/detector_comparison.py

# The plain detector's bench netlist through the settling deck that the loop bench wrote at a corner,
# after a run of that bench (signoff sim signoff/mica_lock.toml loop --corner tt_27C_1v80).
LOOP_RUN ?= build/signoff/mica_lock.sim.loop/spec/loop/tt_27C_1v80

.PHONY: detector-plain-settle
detector-plain-settle: build/bin/pllmeas
	python3 bench/pfd_plain.py
	python3 bench/plain_settle.py $(LOOP_RUN)
