root := $(abspath ../..)
build ?= $(root)/build/logic
rtl ?= $(root)/rtl
model := $(root)/model
VERILATOR ?= verilator

sources := $(model)/tables.cpp $(model)/loop.cpp $(model)/verilated_controller.cpp $(CURDIR)/bench.cpp

.PHONY: all
all: $(build)/logic_bench

$(build)/logic_bench: $(sources) $(wildcard $(model)/*.h) $(wildcard $(rtl)/*.sv)
	mkdir -p $(build)
	$(VERILATOR) --cc --build --exe -O2 -Wno-fatal --top-module iliq_ctrl -y $(rtl) \
		-Mdir $(build)/obj -o $@ -CFLAGS "-std=c++17 -O2 -I$(model)" \
		$(rtl)/iliq_ctrl.sv $(sources)
