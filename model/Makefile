root := $(abspath ..)
build := $(root)/build/model
CXX ?= g++
CXXFLAGS := -std=c++17 -O2 -Wall -Wextra
VERILATOR ?= verilator

sources := tables.cpp loop.cpp
headers := tables.h loop.h controller.h

.PHONY: all test loop clean

all: $(build)/model_tests

test: $(build)/model_tests
	cd $(build) && ./model_tests

$(build)/model_tests: $(sources) tests/tests.cpp $(headers)
	mkdir -p $(build)
	$(CXX) $(CXXFLAGS) -o $@ $(sources) tests/tests.cpp

# the loop with the verilated logic as its controller
loop: $(build)/iliq-loop

$(build)/iliq-loop: $(sources) main.cpp verilated_controller.cpp verilated_controller.h $(headers) $(wildcard $(root)/rtl/*.sv)
	mkdir -p $(build)
	$(VERILATOR) --cc --build --exe -O2 -Wno-fatal --top-module iliq_ctrl -y $(root)/rtl \
		-Mdir $(build)/obj -o $@ -CFLAGS "-std=c++17 -O2 -I$(CURDIR)" \
		$(root)/rtl/iliq_ctrl.sv $(addprefix $(CURDIR)/,$(sources) main.cpp verilated_controller.cpp)

clean:
	rm -rf $(build)
