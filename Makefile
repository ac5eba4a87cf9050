SIGNOFF ?= signoff
PYTHON_EXE ?= /opt/eda/bin/python3
JOBS ?= 4
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_hot ss_cold ff_cold
CAL_RUN := build/signoff/holdtune.sim.cal/spec/cal/tt
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := build/layout/lna_core.gds build/layout/cap_bank.gds
RECORDED := runs/recorded.toml
comma := ,
space := $() $()
ALL_CORNERS := $(subst $(space),$(comma),$(CORNERS))
CROSSINGS := ff_hot_low,ss_cold_bcs,ff_hot_wcs

# the project's own python, which the benches' scripts find first on the path
VENV := $(abspath build/venv)
PYTHON := $(VENV)/bin/python3
export PATH := $(VENV)/bin:$(PATH)

.PHONY: all cal test unit rules signoff layout model logic flow plots detector decide recorded hold-start supply-steps \
	power-up offset-samples decide-mismatch comp-corners core-transient crossings crossings-cal stability-margin clean

all: test

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# whole-circuit calibration at tt on the schematic blocks, kept in build/
# signoff run simulates the drawn blocks extracted, which takes five times as long
cal: $(VENV)/installed $(LAYOUTS)
	$(SIGNOFF) sim signoff/holdtune.toml cal --corner tt --schematic
	grep -E '^step' $(CAL_RUN)/command.log
	mkdir -p build/cal
	$(PYTHON) scripts/plot_cal.py $(CAL_RUN)/cal_tran.txt build/cal/cal.png
	@echo "transient in $(CAL_RUN)/cal_tran.txt, plot in build/cal/cal.png"

test: unit rules signoff

unit: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

# latch-up and wide-metal spacing, measured on the drawn blocks
rules: $(LAYOUTS)
	$(PYTHON_EXE) layout/rules.py $(LAYOUTS)

signoff: $(VENV)/installed $(LAYOUTS)
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
	  echo "== $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# the model at tt, the logic's testbench and reset test, and the logic's flow, each alone
model: $(VENV)/installed $(LAYOUTS)
	$(SIGNOFF) sim signoff/holdtune.toml model --corner tt

logic: $(VENV)/installed
	$(PYTHON) scripts/logic_bench.py

flow:
	python3 flow/run.py

# the datasheet's plots in doc/: model bench at tt, and the drawn blocks
PLOT_RUN := build/signoff/plots/spec/model/tt
plots: $(VENV)/installed $(LAYOUTS)
	$(SIGNOFF) sim signoff/holdtune.toml model --corner tt --out build/signoff/plots
	$(PYTHON) scripts/plot_datasheet.py $(PLOT_RUN) doc \
	  --label "model bench at tt, extracted core and bank, $$(date -u +%Y-%m-%d)"
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/lna_core.gds doc/lna_core.png
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/cap_bank.gds doc/cap_bank.png --width 480

# the datasheet's table of rows, from the values of the last signoff run of each configuration
doc/datasheet_rows.rst: $(wildcard build/signoff/*/spec/values.csv)
	{ echo ".. written by scripts/datasheet_table.py from the values.csv of each configuration's signoff run, $$(date -u +%Y-%m-%d)"; \
	  echo; \
	  $(PYTHON) scripts/datasheet_table.py \
	    $(foreach config,holdtune lna_core cap_bank,--config signoff/$(config).toml --values build/signoff/$(config)/spec/values.csv) \
	    --mixed "core and bank extracted, the rest schematic" --mixed extracted --mixed extracted; \
	} > $@.new && mv $@.new $@

# drawn blocks, each from its magic script, written to build/layout
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) $(abspath $<) < /dev/null > $*.magic.log 2>&1 \
	  || { tail -20 $*.magic.log; exit 1; }
	test -s $@

# recorded runs, failures too, each written to runs/ with its date
# the calibration transients run on the schematic blocks, and make recorded takes
# about 4 hours of cpu time
define record
	mkdir -p runs
	{ date -u +'run of %Y-%m-%d %H:%M UTC'; $(SIGNOFF) sim $(1) --out build/signoff/$@ -j $(JOBS) 2>&1; } \
	  | tee runs/$@.txt
endef

recorded: detector decide hold-start supply-steps power-up offset-samples decide-mismatch comp-corners \
	core-transient crossings crossings-cal stability-margin

detector decide: $(VENV)/installed $(LAYOUTS)
	$(call record,signoff/holdtune.toml $@ --corner $(ALL_CORNERS))

hold-start: $(VENV)/installed $(LAYOUTS)
	$(call record,$(RECORDED) cal_best_low cal_best_high --corner tt --schematic)

supply-steps: $(VENV)/installed $(LAYOUTS)
	$(call record,$(RECORDED) cal_step_up cal_step_down cal_ramp_up cal_ramp_down --corner tt --schematic)

power-up: $(VENV)/installed $(LAYOUTS)
	$(call record,$(RECORDED) cal cal_power_up --corner ss_cold$(comma)ss_hot --schematic)

# samples 15 and 18 hold the largest comparator offsets of each sign at ss_hot
offset-samples: $(VENV)/installed $(LAYOUTS)
	$(call record,$(RECORDED) cal_mismatch --corner ss_hot --samples 18 --schematic)

decide-mismatch: $(VENV)/installed $(LAYOUTS)
	$(call record,$(RECORDED) decide --corner ss_hot$(comma)ff_cold --samples 30)

comp-corners: $(VENV)/installed $(LAYOUTS)
	$(call record,$(RECORDED) comp --corner ss_hot$(comma)ff_cold --samples 30)

core-transient: $(VENV)/installed $(LAYOUTS)
	$(call record,$(RECORDED) core_tran --corner $(ALL_CORNERS))

# output-to-input coupling far beyond the drawn core's, against the least mu
stability-margin: $(VENV)/installed $(LAYOUTS)
	$(call record,signoff/holdtune.toml lna --corner $(ALL_CORNERS) --at feedback=1e-18$(comma)10f$(comma)100f)

crossings: $(VENV)/installed $(LAYOUTS)
	$(call record,$(RECORDED) lna bank detector core_tran comp --corner $(CROSSINGS) --samples 0)

crossings-cal: $(VENV)/installed $(LAYOUTS)
	$(call record,$(RECORDED) cal --corner $(CROSSINGS) --schematic)

clean:
	rm -rf build
