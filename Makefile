SHELL := /bin/sh
ROOT := $(CURDIR)
SIGNOFF := signoff
# twelve runs at once; signoff starts them in the order of the configuration's benches, where the loop
# and model runs, the longest, come first
JOBS := 12

.PHONY: all meas model cosim logic logic-removals test unit signoff loop-tt dual-mode cost clean

all: meas model cosim logic

meas:
	$(MAKE) -C meas

model:
	$(MAKE) -C model

cosim:
	$(MAKE) -C rtl cosim

logic:
	$(MAKE) -C tb/logic

unit: all
	$(MAKE) -C meas test
	$(MAKE) -C model test

test: unit
	$(SIGNOFF) run -j $(JOBS) signoff/iliq.toml

signoff: all
	$(SIGNOFF) run -j $(JOBS) signoff/iliq.toml

loop-tt: all
	$(SIGNOFF) sim signoff/iliq.toml loop --corner tt

dual-mode: all
	$(SIGNOFF) sim signoff/iliq.toml dualmode --corner tt

clean:
	rm -rf build

cost: all
	LOOP_COST=1 $(SIGNOFF) sim signoff/iliq.toml loop --corner tt --out build/signoff/iliq.cost

# each rule of the logic removed from a copy in turn, against the logic bench (about 8 minutes)
logic-removals:
	sh tests/cases/logic-removals/run.sh
