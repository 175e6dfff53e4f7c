# ==============================================================================
# Makefile   Vaskor receiver build, benches and sign-off
# ==============================================================================
PYTHON  ?= python3
CONFIG  := signoff/vaskor.toml
CORNER  ?= tt
SIMDIR   = build/signoff/vaskor.sim

.PHONY: lane check test signoff pending channels ring ctle_ac ctle sampler sampler_mc ctle_eye model \
        logic rtl cases plots wireload margins ring_mc clean

# ------------------------------------------------------------------------------
# Main job: the transistor lane from the logic's codes on the model
# ------------------------------------------------------------------------------
lane:
	signoff sim $(CONFIG) lane --corner $(CORNER)
	$(PYTHON) -m vaskor.plots eye $(SIMDIR).lane/spec/lane/$(CORNER) doc/plots/eye_$(CORNER)_long.png
	$(PYTHON) -m vaskor.plots track $(SIMDIR).lane/spec/lane/$(CORNER) doc/plots/pull_in_$(CORNER).png

# Both lane decks of every corner at 1 ps and 2 ps maximum step, one corner a
# core, recorded in doc/lane_step.rst. Recorded, not in CI. A deck that stops
# at 2 ps is a miss in the record.
.PHONY: lane_step

LANE_STEP_OUT    ?= build/lane_step
LANE_STEP_JOBS   ?= 5
LANE_STEP_CONFIG ?= $(CONFIG)
LANE_STEP_BENCH  ?= lane

lane_step:
	$(PYTHON) benches/lane_step.py --corners $(CORNERS) --jobs $(LANE_STEP_JOBS) \
	    --config $(LANE_STEP_CONFIG) --bench $(LANE_STEP_BENCH) --out $(LANE_STEP_OUT) \
	    --record doc/lane_step.rst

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

ring ctle_ac sampler sampler_mc ctle_eye model:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

ctle: ctle_ac

logic:
	signoff sim $(CONFIG) logic

rtl:
	iverilog -g2012 -o /dev/null rtl/*.sv
	TMPDIR=/tmp yosys -q -p "read_slang rtl/*.sv --top vaskor_logic; \
	    hierarchy -check -top vaskor_logic; proc; opt; check -assert"

# The logic bench's cases from model bench runs at the five corners. Lower
# CASES_JOBS on a machine that other runs share.
CASES_JOBS ?= 5

cases:
	signoff sim $(CONFIG) model -j $(CASES_JOBS)
	$(PYTHON) tests/cases/generate.py

# Training trace and bathtub from the model bench at tt
plots:
	$(PYTHON) -m vaskor.plots training $(SIMDIR).model/spec/model/tt doc/plots/training_tt.png
	$(PYTHON) -m vaskor.bathtub $(SIMDIR).model/spec/model/tt/case.json doc/plots/bathtub_tt_long.png

# Wire-load report: every bench at every corner with wire_cap doubled, then
# doc/margins.rst against the whole sign-off run. Recorded, not in CI. The sim
# goes on past a failed bench, whose rows the report marks with their logs.
WIRELOAD_OUT     ?= build/wireload
WIRELOAD_BENCHES ?= ctle_ac sampler sampler_mc ring ctle_eye model lane logic
WIRELOAD_JOBS    ?= 8
CORNERS          ?= tt,ss_hot,ss_cold,ff_hot,ff_cold
BASE_VALUES      ?= build/signoff/vaskor/spec/values.csv
BASE_RUN         ?= the whole sign-off run in build/signoff/vaskor
WIRELOAD_RUN     ?= make wireload in $(WIRELOAD_OUT)

wireload:
	mkdir -p $(WIRELOAD_OUT)
	-signoff sim $(CONFIG) $(WIRELOAD_BENCHES) --corner $(CORNERS) --at wire_cap=0.3e-15 \
	    -j $(WIRELOAD_JOBS) --out $(WIRELOAD_OUT) > $(WIRELOAD_OUT).log 2>&1
	$(MAKE) margins

margins:
	$(PYTHON) -m vaskor.margins --base $(BASE_VALUES) --base-run "$(BASE_RUN)" \
	    --doubled $(WIRELOAD_OUT)/spec/values.csv --doubled-run "$(WIRELOAD_RUN)" \
	    --logs $(WIRELOAD_OUT)/spec --template doc/margins.head.rst --out doc/margins.rst

# Ring, DAC and bias mirrors over the 32 mismatch seeds at CORNER. Recorded,
# not in CI, so the bench has no entry in $(CONFIG). signoff sim runs it from
# a scratch configuration written here, which gives the bench the corner's
# header and the cells' netlist.
RING_MC_RUNS ?= 2
RING_MC_OUT  ?= build/ring_mc

ring_mc:
	mkdir -p $(RING_MC_OUT)
	printf '%s\n' 'include = "$(abspath $(CONFIG))"' '[[bench]]' 'name = "ring_mc"' \
	    'command = "$(PYTHON) benches/ring_mc.py"' \
	    'cell = ["ring_stage", "ring_dac", "clk_buf", "bias", "ctle_stage", "la_stage"]' \
	    'minutes = 480' > $(RING_MC_OUT)/ring_mc_$(CORNER).toml
	RING_MC_RUNS=$(RING_MC_RUNS) signoff sim $(RING_MC_OUT)/ring_mc_$(CORNER).toml ring_mc \
	    --corner $(CORNER) --out $(RING_MC_OUT)/$(CORNER)

# ------------------------------------------------------------------------------
# Logic through the stock flow
# ------------------------------------------------------------------------------
.PHONY: flow flow_png demux_timing demux_margins

FLOW_WORK   ?= build/flow
FLOW_GDS     = $(FLOW_WORK)/results/asap7/vaskor_logic/base/6_final.gds
DEMUX_OUT   ?= build/demux_timing
DEMUX_JOBS  ?= 5

flow:
	$(PYTHON) flow/run_flow.py --work $(FLOW_WORK)

flow_png:
	klayout -zz -r flow/layout_png.py -rd gds=$(FLOW_GDS) -rd png=doc/plots/logic_layout.png

# Demultiplexer clock-to-output at every corner, for the half-word input
# delays of the logic's SDC. Recorded, not in CI, so signoff sim runs it from
# a scratch configuration written here, as ring_mc does.
demux_timing:
	mkdir -p $(dir $(DEMUX_OUT))
	printf '%s\n' 'include = "$(CONFIG)"' '[[bench]]' 'name = "demux_timing"' \
	    'deck = "benches/demux_timing.sp"' > $(DEMUX_OUT).toml
	signoff sim $(DEMUX_OUT).toml demux_timing --corner $(CORNERS) \
	    -j $(DEMUX_JOBS) --out $(DEMUX_OUT)

# Setup, hold and held level of every demultiplexer stage at 4.25 GHz and at
# the corner's ring extremes that benches/demux_margins.py names. Recorded,
# not in CI.
DEMUX_MARGINS_OUT ?= build/demux_margins

demux_margins:
	mkdir -p $(dir $(DEMUX_MARGINS_OUT))
	printf '%s\n' 'include = "$(CONFIG)"' '[[bench]]' 'name = "demux_margins"' \
	    'command = "$(PYTHON) benches/demux_margins.py"' \
	    'cell = ["cmos_latch", "pd_xor", "clocked_inverter", "transmission_gate", "inverter"]' \
	    > $(DEMUX_MARGINS_OUT).toml
	signoff sim $(DEMUX_MARGINS_OUT).toml demux_margins --corner $(CORNERS) \
	    -j $(DEMUX_JOBS) --out $(DEMUX_MARGINS_OUT)

clean:
	rm -rf build spec
