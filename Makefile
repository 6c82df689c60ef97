CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MEASURE := measure/waveform.cpp measure/loopmeas.cpp

.PHONY: all lock test unit signoff tables clean

all: build/bin/pllmeas build/bin/pllmeas_test

build/bin/pllmeas: $(MEASURE) measure/pllmeas.cpp $(wildcard measure/*.hpp)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Imeasure $(MEASURE) measure/pllmeas.cpp -o $@

build/bin/pllmeas_test: $(MEASURE) measure/pllmeas_test.cpp $(wildcard measure/*.hpp)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Imeasure $(MEASURE) measure/pllmeas_test.cpp -o $@

# MAIN JOB
lock: all
	signoff sim signoff/mica_lock.toml loop --corner tt_27C_1v80

tables:
	bash tables/make_tables.sh

# CI
unit: all
	build/bin/pllmeas_test

signoff: all
	@status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

test: unit signoff

clean:
	rm -rf build
