root := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
out := $(root)/build/meas

CXX := g++
CXXFLAGS := -O2 -std=c++17 -Wall -Wextra -Wpedantic
LDFLAGS :=

sources := wave.cpp measure.cpp
objects := $(sources:%.cpp=$(out)/obj/%.o)

all: $(out)/iliq-meas

$(out)/obj/%.o: %.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -MMD -MP -c $< -o $@

$(out)/obj/tests/%.o: tests/%.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -I. -MMD -MP -c $< -o $@

$(out)/iliq-meas: $(out)/obj/main.o $(objects)
	$(CXX) $(LDFLAGS) $^ -o $@

$(out)/meas-tests: $(out)/obj/tests/meas_tests.o $(objects)
	$(CXX) $(LDFLAGS) $^ -o $@

test: $(out)/iliq-meas $(out)/meas-tests
	$(out)/meas-tests $(out)/iliq-meas $(out)/testdata

clean:
	rm -rf $(out)

-include $(wildcard $(out)/obj/*.d $(out)/obj/tests/*.d)

.PHONY: all test clean
