PYTHON ?= python3
MODEL_CONFIG ?= signoff/medrx.toml
MODEL_RUNS ?= build/signoff/medrx.sim.model/spec/model
CORNER ?= typical
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps test layout layout-plot lane code-step signoff check plots codes eye clean figures margin-plot crossed crossed-runs logic trace flow

all: test

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test:
	$(PYTHON) -m pytest -q tests

# every drawing script writes its GDS (and a picture) under build/gds
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_SCRIPTS := $(wildcard layout/*.py)

layout:
	@set -e; for script in $(LAYOUT_SCRIPTS); do KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r $$script; done

layout-plot: layout
	cp build/gds/summer.png doc/layout_summer.png
	cp build/gds/slicer.png doc/layout_slicer.png

lane: deps layout
	signoff sim signoff/medrx.toml lane --corner $(CORNER)

code-step:
	signoff sim signoff/medrx.toml code_step --corner typical

signoff: layout
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

check: test layout signoff
	@echo "cpu of each run:"; $(PYTHON) -m medrx.cpu_table $(patsubst signoff/%.toml,build/signoff/%,$(CONFIGS))
	@echo "signoff/pending:"; cat signoff/pending

plots:
	$(PYTHON) -m medrx.channel --plot doc/channel_loss.png

codes:
	$(PYTHON) -m medrx.train tb/figures_typical.json --folder build/train
	cp build/train/codes.toml tests/cases/lane_codes.toml

clean:
	rm -rf build

eye:
	signoff sim signoff/medrx.toml lane --corner typical,slow
	cp build/signoff/medrx.sim.lane/spec/lane/typical/eye.png doc/eye_summer_typical.png
	cp build/signoff/medrx.sim.lane/spec/lane/slow/eye.png doc/eye_summer_slow.png

logic:
	$(PYTHON) -m benches.logic --folder build/logic

flow:
	signoff sim signoff/medrx.toml flow --corner typical

trace:
	$(PYTHON) -m benches.logic --folder build/logic --trace doc/training_trace.png

figures:
	signoff sim $(MODEL_CONFIG) model --corner typical
	cp $(MODEL_RUNS)/typical/figures.json tb/figures_typical.json

# block benches at the crossed corners of benches/crossed.toml, two runs at a time
CROSSED_CORNERS := cold_high fast_hot hot_high slow_passive fast_passive
CROSSED_BENCHES := input ctle dfe_summer dfe_slicer dfe_loop clk_latch clk_bias clk_tree cmos_conv cmos_demux
CROSSED_RUNS := $(foreach bench,$(CROSSED_BENCHES),$(foreach corner,$(CROSSED_CORNERS),$(bench)@$(corner)))
CROSSED_RUNS += $(foreach bench,cmos_conv cmos_demux,$(foreach corner,skew_sf skew_fs,$(bench)@$(corner)))

crossed:
	$(MAKE) -j2 -k crossed-runs

crossed-runs: $(addprefix crossed@,$(CROSSED_RUNS))

crossed@%:
	signoff sim benches/crossed.toml $(word 1,$(subst @, ,$*)) --corner $(word 2,$(subst @, ,$*)) -j 1 --out build/signoff/corners.sim.$(subst @,.,$*)

margin-plot:
	signoff sim $(MODEL_CONFIG) model --corner slow
	$(PYTHON) -m benches.model plot $(MODEL_RUNS)/slow/figures.json doc/margin_slow.png
