# LOGIC
RTL := $(wildcard rtl/*.sv)
RTL_TOP := mica_lock_logic

ALL += build/tb/reset_test.vvp build/tb/logic_tb.vvp
UNIT += tb/rtl_unit.sh

.PHONY: reset-test logic-tb rtl-lint rtl-synth trim-table trim-table-check

# Icarus prints a "sorry" for each constant bit select inside an always_comb,
# so the RTL keeps such selects in continuous assignments.
build/tb/%.vvp: tb/%.sv $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -o $@ $< $(RTL)

reset-test: build/tb/reset_test.vvp
	@vvp -n $< > build/tb/reset_test.log; status=$$?; cat build/tb/reset_test.log; \
	grep -q '^reset_unknowns = [0-9]' build/tb/reset_test.log && exit $$status; exit 1

logic-tb: build/tb/logic_tb.vvp
	@vvp -n $< > build/tb/logic_tb.log; status=$$?; cat build/tb/logic_tb.log; \
	grep -q '^logic_tb_failures = 0$$' build/tb/logic_tb.log && exit $$status; exit 1

rtl-lint:
	verilator --lint-only -Wall --top-module $(RTL_TOP) $(RTL)

rtl-synth:
	@mkdir -p build/rtl
	yosys -p 'read_slang $(RTL); synth -top $(RTL_TOP); select -assert-none t:$$dlatch* t:$$adlatch* t:$$_DLATCH*; tee -o build/rtl/synth_stat.txt stat' > build/rtl/synth.log
	@grep -E '^ +[0-9]+ +cells$$' build/rtl/synth_stat.txt | head -1

# TRIM TABLE
# The sequencer's threshold table and the detector-pump gain of both logic benches come from
# rtl/trim_table.py. Change g there and run make trim-table.
trim-table:
	python3 rtl/trim_table.py

trim-table-check:
	python3 rtl/trim_table.py --check
