CONFIG := signoff/qbpf.toml
CORNERS := tt slow_cold fast_hot
PYTHON ?= python3
JOBS ?= 4

.PHONY: all demo test model probes gds extract layout-plot signoff blocks crossings coupling calibration plots rtl rtl-bench flow check clean

all:
	@echo "qbpf is hand-written SPICE; nothing to compile. Try make demo or make check."

# the filter at typical: f0, Q and gain at the Q = 40 code
demo: extract
	signoff sim $(CONFIG) ac --corner tt --samples 0

# collector-emitter probes of every npn13G2, read by the filter and step benches
probes:
	$(PYTHON) tools/probes.py

test: model
	$(PYTHON) -m pytest -q tests

# the real-number model and its testbench under Verilator
MODEL_SOURCES := model/qbpf_model.sv model/model_tb.sv

model: build/model/model_tb

build/model/model_tb: $(MODEL_SOURCES)
	mkdir -p build/model
	verilator --binary -j 1 -O3 -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL --top-module model_tb -Mdir build/model -o model_tb $(MODEL_SOURCES)

# the drawn blocks from the kit's PCells, one after another: importing the kit's
# PCell library writes and deletes a scratch file in /tmp, so the lock also keeps
# the builds of other clones (and of the faults' patched copies) apart; each
# script prints its strap table and fails where a strap is over its limit
DRAWN := qcore gf buffer bias

gds:
	mkdir -p build/gds
	for block in $(DRAWN); do \
	  flock /tmp/qbpf_pcell.lock $(PYTHON) layout/$$block.py build/gds/$$block.gds || exit 1; \
	done

# magic's extraction of the drawn blocks, with their MOS fingers merged for simulation
extract: gds
	signoff extract layout/extract.toml $(DRAWN)
	for block in $(DRAWN); do \
	  $(PYTHON) tools/merge_fingers.py build/extracted/$$block.spice build/extracted/$$block.merged.spice || exit 1; \
	done

# a picture of each drawn block for the datasheet
layout-plot: gds
	for block in $(DRAWN); do \
	  $(PYTHON) tools/layout_plot.py build/gds/$$block.gds doc/plots/$${block}_layout.png || exit 1; \
	done

# block benches at every corner, design aids with no row: the Gq sweep, the
# code drivers' pin load and gate skew, and the oscillation detector alone
BLOCK_BENCHES := gq drivers det

blocks:
	mkdir -p build/blocks
	status=0; pids=; \
	for bench in $(BLOCK_BENCHES); do \
	  for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) $$bench --corner $$corner --out build/blocks/$$bench.$$corner > build/blocks/$$bench.$$corner.log 2>&1 & \
	    pids="$$pids $$!"; \
	  done; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for bench in $(BLOCK_BENCHES); do \
	  for corner in $(CORNERS); do \
	    grep -E '^[a-z_0-9]+ = ' build/blocks/$$bench.$$corner/spec/$$bench/$$corner/run.log > build/blocks/$$bench.$$corner.txt || status=1; \
	    echo "$$bench $$corner:"; cat build/blocks/$$bench.$$corner.txt; \
	  done; \
	done; \
	exit $$status

# qctl's Icarus reset test and its Verilator bench around the model
rtl-bench:
	$(PYTHON) benches/rtl.py

# qctl through the kit's stock OpenROAD flow, in build/flow
flow:
	bash flow/run.sh

# qctl for ngspice's d_cosim, read by the walk and powerup benches; the second
# image starts with every flop at one
RTL_COSIM := rtl/qctl_cosim.sv rtl/qctl.sv

rtl: build/rtl/qctl_cosim.vvp build/rtl/qctl_cosim_preset.vvp

build/rtl/qctl_cosim.vvp: $(RTL_COSIM)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL_COSIM)

build/rtl/qctl_cosim_preset.vvp: $(RTL_COSIM)
	mkdir -p build/rtl
	iverilog -g2012 -DPRESET_ONES -o $@ $(RTL_COSIM)

# each drawn block's configuration, signoff/BLOCK.toml, two cores each, beside the filter's own
# and at a lower priority, so that they take the cores that the filter's longest
# benches leave idle; each log is printed when all have finished, the filter's last
ANALOG := $(DRAWN)

signoff:
	mkdir -p build/logs
	status=0; pids=; \
	for config in $(ANALOG); do \
	  nice -n 10 signoff run signoff/$$config.toml -j 2 > build/logs/signoff.$$config.log 2>&1 & \
	  pids="$$pids $$!"; \
	done; \
	signoff run $(CONFIG) > build/logs/signoff.qbpf.log 2>&1 || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(ANALOG) qbpf; do cat build/logs/signoff.$$config.log; done; \
	exit $$status

# datasheet plots from the last sign-off run and make blocks; needs matplotlib
plots:
	$(PYTHON) tools/plots.py build/signoff/qbpf/spec build/blocks doc/plots

# block benches at the crossings, outside CI; writes doc/crossings.rst
crossings:
	$(PYTHON) tools/crossings.py --jobs $(JOBS)

# twotone and cm benches at tt over the inductor coupling, outside CI; writes doc/coupling.rst
coupling: extract
	$(PYTHON) tools/coupling.py --jobs 2

# the cal bench at the corners, on ten mismatch seeds, with iref at 0.97 and 1.03 and
# at -20 and 85 C, and Q at each landed code 40 K away, outside CI (three runs at
# once); writes doc/calibration.rst
calibration: extract
	$(PYTHON) tools/calibration.py --jobs 3

# the unit tests and the block benches run beside the sign-off, at a lower
# priority; the sign-off needs only the extraction, the model and the logic
# images. Each log is printed at the end, the sign-off's last, and any failure
# fails the check
check: extract model rtl
	mkdir -p build/logs
	status=0; \
	nice -n 10 $(MAKE) --no-print-directory test > build/logs/test.log 2>&1 & tests=$$!; \
	nice -n 10 $(MAKE) --no-print-directory blocks > build/logs/blocks.log 2>&1 & blocks=$$!; \
	$(MAKE) --no-print-directory signoff > build/logs/signoff.log 2>&1 || status=1; \
	wait $$tests || status=1; \
	wait $$blocks || status=1; \
	cat build/logs/test.log build/logs/blocks.log build/logs/signoff.log; \
	echo "signoff/pending:"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
