root := $(abspath ..)
build := $(root)/build/model
CXX ?= g++
CXXFLAGS := -std=c++17 -O2 -Wall -Wextra
VERILATOR ?= verilator

sources := tables.cpp loop.cpp
headers := tables.h loop.h controller.h transfer.h

.PHONY: all test loop figures step clean

all: $(build)/model_tests $(build)/iliq-figures $(build)/iliq-step

test: $(build)/model_tests
	cd $(build) && ./model_tests

$(build)/model_tests: $(sources) transfer.cpp tests/tests.cpp $(headers)
	mkdir -p $(build)
	$(CXX) $(CXXFLAGS) -o $@ $(sources) transfer.cpp tests/tests.cpp

# the loop with the verilated logic as its controller
loop: $(build)/iliq-loop

$(build)/iliq-loop: $(sources) main.cpp verilated_controller.cpp verilated_controller.h $(headers) $(wildcard $(root)/rtl/*.sv)
	mkdir -p $(build)
	$(VERILATOR) --cc --build --exe -O2 -Wno-fatal --top-module iliq_ctrl -y $(root)/rtl \
		-Mdir $(build)/obj -o $@ -CFLAGS "-std=c++17 -O2 -I$(CURDIR)" \
		$(root)/rtl/iliq_ctrl.sv $(addprefix $(CURDIR)/,$(sources) main.cpp verilated_controller.cpp)

# lock time, jitter transfer and mode changes over every channel, for the model bench
figures: $(build)/iliq-figures

$(build)/iliq-figures: $(sources) transfer.cpp figures.cpp verilated_controller.cpp verilated_controller.h $(headers) $(wildcard $(root)/rtl/*.sv)
	mkdir -p $(build)
	$(VERILATOR) --cc --build --exe -O2 -Wno-fatal --top-module iliq_ctrl -y $(root)/rtl \
		-Mdir $(build)/figures -o $@ -CFLAGS "-std=c++17 -O2 -I$(CURDIR)" \
		$(root)/rtl/iliq_ctrl.sv $(addprefix $(CURDIR)/,$(sources) transfer.cpp figures.cpp verilated_controller.cpp)

# the loop bench's close and placed step, for model_agreement
step: $(build)/iliq-step

$(build)/iliq-step: $(sources) step.cpp verilated_controller.cpp verilated_controller.h $(headers) $(wildcard $(root)/rtl/*.sv)
	mkdir -p $(build)
	$(VERILATOR) --cc --build --exe -O2 -Wno-fatal --top-module iliq_ctrl -y $(root)/rtl \
		-Mdir $(build)/step -o $@ -CFLAGS "-std=c++17 -O2 -I$(CURDIR)" \
		$(root)/rtl/iliq_ctrl.sv $(addprefix $(CURDIR)/,$(sources) step.cpp verilated_controller.cpp)

clean:
	rm -rf $(build)
