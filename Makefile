CONFIG := signoff/qbpf.toml
CORNERS := tt slow_cold fast_hot
PYTHON ?= python3

.PHONY: all demo test probes signoff gq plots check clean

all:
	@echo "qbpf is hand-written SPICE; nothing to compile. Try make demo or make check."

# the filter at typical: f0, Q and gain at the Q = 40 code
demo:
	signoff sim $(CONFIG) ac --corner tt --samples 0

# collector-emitter probes of every npn13G2, read by the filter and step benches
probes:
	$(PYTHON) tools/vce_probes.py

test:
	$(PYTHON) -m pytest -q tests

# Gq block sweep at every corner, a design aid with no row
gq:
	mkdir -p build/gq
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) gq --corner $$corner || exit 1; \
	  grep -E '^[a-z_0-9]+ = ' build/signoff/qbpf.sim.gq/spec/gq/$$corner/run.log > build/gq/$$corner.txt || exit 1; \
	done

signoff:
	signoff run $(CONFIG)

# datasheet plots from the last sign-off run and make gq; needs matplotlib
plots:
	$(PYTHON) tools/plots.py build/signoff/qbpf/spec build/gq doc/plots

check: test gq signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
