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
