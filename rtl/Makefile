root  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
rtl   := $(sort $(wildcard $(root)/rtl/*.sv))
cosim := $(root)/build/cosim
build := $(root)/build/rtl

.PHONY: all cosim synth-check lint reset

all: lint synth-check cosim

lint:
	verilator --lint-only -Wall -Wno-UNUSEDSIGNAL --top-module iliq_ctrl $(rtl)

# vlnggen names the library after the first .v file, and with only .sv
# files it writes .so (or verilated.so in other releases), so rename it
cosim: $(cosim)/iliq_cosim.so

$(cosim)/iliq_cosim.so: $(root)/benches/cosim/iliq_cosim.sv $(rtl)
	rm -rf $(cosim)
	mkdir -p $(cosim)
	cd $(cosim) && ngspice vlnggen -- --top-module iliq_cosim -Wno-fatal \
		$(root)/benches/cosim/iliq_cosim.sv $(rtl) > vlnggen.log 2>&1
	cd $(cosim) && for f in .so verilated.so; do \
		if [ -f $$f ]; then mv $$f iliq_cosim.so; fi; done
	test -f $@ || { tail -30 $(cosim)/vlnggen.log; exit 1; }

synth-check:
	mkdir -p $(build)
	cd $(root) && yosys -l $(build)/synth.log -q \
		-p "read_slang $(rtl) --top iliq_ctrl; synth -top iliq_ctrl; check -assert; stat"
	awk '/Local Count|Number of cells/ { cells = 0; open = 0; latch = 0 } \
		/^ +[0-9]+ cells$$/ { cells = $$1 } \
		/\$$_S?DFFE?_[PN]+_$$/ { open += $$1 } \
		/\$$_DLATCH/ { latch += $$1 } \
		END { print "synth_cells = " cells; print "flops_without_reset = " open; print "latches = " latch }' \
		$(build)/synth.log

reset:
	cd $(root) && sh tb/reset/run.sh
