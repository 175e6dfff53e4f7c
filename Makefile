# ==============================================================================
# Makefile   Vaskor receiver build, benches and sign-off
# ==============================================================================
PYTHON  ?= python3
CONFIG  := signoff/vaskor.toml
CORNER  ?= tt
SIMDIR   = build/signoff/vaskor.sim

.PHONY: lane check test signoff pending channels ring ctle sampler plots wireload clean

# ------------------------------------------------------------------------------
# Main job: the transistor lane over the long channel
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

ring ctle_ac sampler:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

ctle: ctle_ac

# Wire-load report: every bench again with wire_cap doubled, recorded, not in CI
wireload:
	for bench in ctle_ac sampler ring lane; do \
	    signoff sim $(CONFIG) $$bench --corner $(CORNER) --at wire_cap=0.3e-15 ; \
	done

clean:
	rm -rf build spec
