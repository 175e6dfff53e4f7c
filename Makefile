# ==============================================================================
# Makefile   Vaskor receiver build, benches and sign-off
# ==============================================================================
PYTHON  ?= python3
CONFIG  := signoff/vaskor.toml
CORNER  ?= tt
SIMDIR   = build/signoff/vaskor.sim

.PHONY: lane check test signoff pending channels ring ctle_ac ctle sampler ctle_eye model \
        logic rtl cases plots wireload clean

# ------------------------------------------------------------------------------
# Main job: the transistor lane from the logic's codes on the model
# ------------------------------------------------------------------------------
lane:
	signoff sim $(CONFIG) lane --corner $(CORNER)
	$(PYTHON) -m vaskor.plots eye $(SIMDIR).lane/spec/lane/$(CORNER) doc/plots/eye_$(CORNER)_long.png
	$(PYTHON) -m vaskor.plots track $(SIMDIR).lane/spec/lane/$(CORNER) doc/plots/pull_in_$(CORNER).png

# ------------------------------------------------------------------------------
# Test command
# ------------------------------------------------------------------------------
check: test signoff pending

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "---- signoff/pending: open items ----"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Generators and single benches
# ------------------------------------------------------------------------------
channels:
	$(PYTHON) -m vaskor.channels

ring ctle_ac sampler ctle_eye model:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

ctle: ctle_ac

logic:
	signoff sim $(CONFIG) logic

rtl:
	iverilog -g2012 -o /dev/null rtl/*.sv
	TMPDIR=/tmp yosys -q -p "read_slang rtl/*.sv --top vaskor_logic; \
	    hierarchy -check -top vaskor_logic; proc; opt; check -assert"

# The logic bench's cases from model bench runs at the five corners
cases:
	signoff sim $(CONFIG) model -j 5
	$(PYTHON) tests/cases/generate.py

# Training trace and bathtub from the model bench at tt
plots:
	$(PYTHON) -m vaskor.plots training $(SIMDIR).model/spec/model/tt doc/plots/training_tt.png
	$(PYTHON) -m vaskor.bathtub $(SIMDIR).model/spec/model/tt/case.json doc/plots/bathtub_tt_long.png

# Wire-load report: every bench again with wire_cap doubled, recorded, not in CI
wireload:
	for bench in ctle_ac sampler ring lane; do \
	    signoff sim $(CONFIG) $$bench --corner $(CORNER) --at wire_cap=0.3e-15 ; \
	done

clean:
	rm -rf build spec
