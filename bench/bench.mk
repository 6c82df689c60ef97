# SHARED DECKS
UNIT += tests/shared_decks_test.py
UNIT += tests/slot_queue_test.py

# SPUR BENCH
ALL += build/bin/spurmeas

build/bin/spurmeas: bench/spurmeas.cpp measure/spectrum.cpp measure/waveform.cpp measure/spectrum.hpp measure/waveform.hpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Imeasure bench/spurmeas.cpp measure/spectrum.cpp measure/waveform.cpp -o $@

# OSCILLATOR TUNING PLOT
# Run by hand, not in CI: the vco bench at each corner, then the plot of f against band.
VCO_CORNERS := tt_27C_1v80 ss_125C_1v71 ff_n40C_1v89

.PHONY: tuning
tuning: build/venv/matplotlib.stamp
	@mkdir -p build/vco
	@for corner in $(VCO_CORNERS); do \
	  signoff sim signoff/mica_lock.toml vco --corner $$corner || exit 1; \
	  cp build/signoff/mica_lock.sim.vco/spec/vco/$$corner/tuning.txt build/vco/tuning_$$corner.txt; \
	done
	build/venv/bin/python bench/plot_tuning.py build/vco/tuning_*.txt

# STATIC PHASE ERROR UNDER MISMATCH AT THE SLOW CORNER
# Run by hand, not in CI: bench spe's 16 mismatch samples at ss_125C_1v71, where the reset overlap is
# longest and Icp smallest, with the pump's held currents (MICA_SPE_GAIN=1), then each sample's figures and
# the spread of the loop gain over the samples.
SPE_SS := build/signoff/spe_mismatch_ss

.PHONY: spe-mismatch-ss
spe-mismatch-ss: all
	@slots=$${MICA_SIMULATION_SLOTS:-$$(nproc)}; MICA_SPE_GAIN=1 MICA_SIMULATION_SLOTS=$$slots signoff sim signoff/mica_lock.toml spe --corner ss_125C_1v71 \
	  --samples 16 -j $$slots --out $(SPE_SS) > build/spe_mismatch_ss.txt 2>&1; status=$$?; \
	grep '^row static_phase_error' build/spe_mismatch_ss.txt; \
	sh bench/spe_samples.sh $(SPE_SS)/spec/spe ss_125C_1v71 || exit 1; \
	exit $$status

# POWER BY BLOCK
# Run by hand, not in CI: the loop bench at tt_27C_1v80, then its late ten-cycle run again with each
# block of the core on a supply source of its own (bench/power_split.py), over the window of the power row.
POWER := build/signoff/power_split

.PHONY: power-split
power-split: all
	@slots=$${MICA_SIMULATION_SLOTS:-$$(nproc)}; MICA_SIMULATION_SLOTS=$$slots signoff sim signoff/mica_lock.toml loop \
	  --corner tt_27C_1v80 --out $(POWER)/loop > build/power_split_loop.txt 2>&1 || { tail -5 build/power_split_loop.txt; exit 1; }
	SPICE_USERINIT_DIR=$(CURDIR)/$(POWER)/loop/spice python3 bench/power_split.py \
	  $(POWER)/loop/spec/loop/tt_27C_1v80/tencycle_late.sp $(POWER) | tee build/power_split.txt
