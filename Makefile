CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MEASURE := $(filter-out measure/pllmeas.cpp measure/%_test.cpp,$(wildcard measure/*.cpp))
MEASURE_TESTS := $(patsubst measure/%.cpp,build/bin/%,$(wildcard measure/*_test.cpp))

# Each part adds its own targets to ALL and UNIT.
ALL := build/bin/pllmeas $(MEASURE_TESTS)
UNIT := $(MEASURE_TESTS)

.PHONY: all lock test unit signoff tables crossings clean

-include rtl/rtl.mk
-include model/model.mk
-include bench/bench.mk

all: $(ALL)

build/bin/pllmeas: $(MEASURE) measure/pllmeas.cpp $(wildcard measure/*.hpp)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Imeasure $(MEASURE) measure/pllmeas.cpp -o $@

build/bin/%_test: $(MEASURE) measure/%_test.cpp $(wildcard measure/*.hpp) | build/bin/pllmeas
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Imeasure $(MEASURE) measure/$*_test.cpp -o $@

# MAIN JOB
lock: all
	signoff sim signoff/mica_lock.toml loop --corner tt_27C_1v80

tables:
	bash tables/make_tables.sh

# Each block's shortest bench at the crossings of the specification's ranges, into doc/crossings.md.
crossings:
	bash bench/crossings.sh

# CI
unit: all
	@status=0; for test in $(UNIT); do $$test || status=1; done; exit $$status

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
