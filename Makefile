SIGNOFF ?= signoff
PYTHON_EXE ?= /opt/eda/bin/python3
JOBS ?= 4
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_hot ss_cold ff_cold
CAL_RUN := build/signoff/holdtune.sim.cal/spec/cal/tt
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := lna_core cap_bank comparator detector bias
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
JOINED := $(DRAWN:%=build/joined/%.spice)
STOCK := -D core_netlist= -D bank_netlist= -D comparator_netlist= -D detector_netlist= -D bias_netlist=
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
	power-up offset-samples decide-mismatch comp-corners core-transient crossings crossings-cal stability-margin \
	extraction core-rc ground-path split isolbox-lvs ground-blocks clean

all: test

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# whole-circuit calibration at tt on the extracted core and bank, kept in build/
cal: $(VENV)/installed $(LAYOUTS) $(JOINED)
	$(SIGNOFF) sim signoff/holdtune.toml cal --corner tt
	grep -E '^(step|transient)' $(CAL_RUN)/command.log
	mkdir -p build/cal
	$(PYTHON) scripts/plot_cal.py $(CAL_RUN)/cal_tran.txt build/cal/cal.png
	@echo "transient in $(CAL_RUN)/cal_tran.txt, plot in build/cal/cal.png"

test: unit rules isolbox-lvs signoff

unit: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

# latch-up and wide-metal spacing, measured on the drawn blocks
rules: $(LAYOUTS)
	$(PYTHON_EXE) layout/rules.py $(LAYOUTS)

# the detector's isolated well, which signoff's lvs cannot read, by the kit's klayout deck
isolbox-lvs: build/layout/detector.gds
	$(PYTHON_EXE) scripts/deck_lvs.py $< circuits/detector.spice --top detector --out build/deck-lvs

# the models configuration on six cores, beside the drawn blocks' configurations one after
# another on the other two, then each log in turn; eight cores then carry eight runs, so the
# calibration transients are not slowed by more runs than cores
signoff: $(VENV)/installed $(LAYOUTS) $(JOINED)
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@rm -rf build/logs && mkdir -p build/logs
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  if grep -q '^kind = "models"' signoff/$$name.limits.toml; then \
	    { $(SIGNOFF) run $$config -j 6; echo $$? > build/logs/$$name.status; } > build/logs/$$name.txt 2>&1 & \
	  fi; \
	done; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  if ! grep -q '^kind = "models"' signoff/$$name.limits.toml; then \
	    { $(SIGNOFF) run $$config -j 2; echo $$? > build/logs/$$name.status; } > build/logs/$$name.txt 2>&1; \
	  fi; \
	done; \
	wait; \
	failed=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== $$config"; \
	  cat build/logs/$$name.txt; \
	  test "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 || failed=1; \
	done; \
	exit $$failed

# the model at tt, the logic's testbench and reset test, and the logic's flow, each alone
model: $(VENV)/installed $(LAYOUTS) $(JOINED)
	$(SIGNOFF) sim signoff/holdtune.toml model --corner tt

logic: $(VENV)/installed
	$(PYTHON) scripts/logic_bench.py

flow:
	python3 flow/run.py

# the datasheet's plots in doc/: model bench at tt, and the drawn blocks
PLOT_RUN := build/signoff/plots/spec/model/tt
plots: $(VENV)/installed $(LAYOUTS) $(JOINED)
	$(SIGNOFF) sim signoff/holdtune.toml model --corner tt --out build/signoff/plots
	$(PYTHON) scripts/plot_datasheet.py $(PLOT_RUN) doc \
	  --label "model bench at tt, every block extracted, $$(date -u +%Y-%m-%d)"
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/lna_core.gds doc/lna_core.png
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/cap_bank.gds doc/cap_bank.png --width 480
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/comparator.gds doc/comparator.png --width 320
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/detector.gds doc/detector.png --width 400
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/bias.gds doc/bias.png --width 400

# the datasheet's table of rows, from the values of the last signoff run of each configuration
doc/datasheet_rows.rst: $(wildcard build/signoff/*/spec/values.csv)
	{ echo ".. written by scripts/datasheet_table.py from the values.csv of each configuration's signoff run, $$(date -u +%Y-%m-%d)"; \
	  echo; \
	  $(PYTHON) scripts/datasheet_table.py \
	    $(foreach config,holdtune lna_core cap_bank comparator detector bias,--config signoff/$(config).toml --values build/signoff/$(config)/spec/values.csv) \
	    --mixed "every block extracted" --mixed "extracted with resistance" --mixed extracted --mixed extracted \
	    --mixed "extracted, isolbox put back" --mixed extracted; \
	} > $@.new && mv $@.new $@

# the datasheet's model table, from the model and cal benches of the last signoff run of
# holdtune
doc/datasheet_model.rst: $(wildcard build/signoff/holdtune/spec/model/*/command.log)
	$(PYTHON) scripts/model_table.py --model build/signoff/holdtune/spec/model --cal build/signoff/holdtune/spec/cal \
	  --label "the model and cal benches of signoff run signoff/holdtune.toml, $$(date -u +%Y-%m-%d)" -o $@

# drawn blocks, each from its magic script, written to build/layout
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) $(abspath $<) < /dev/null > $*.magic.log 2>&1 \
	  || { tail -20 $*.magic.log; exit 1; }
	test -s $@

# signoff's extraction of the drawn blocks, one instance a finger, and the same with
# each device's fingers joined by m, which signoff/holdtune.toml simulates
.SECONDARY: $(JOINED:build/joined/%=build/extracted/%)

build/extracted/%.spice: build/layout/%.gds
	$(SIGNOFF) extract signoff/holdtune.toml $* $(STOCK) --out build/extract/$* --to build/extracted

build/joined/%.spice: build/extracted/%.spice scripts/join_fingers.py
	python3 scripts/join_fingers.py $< -o $@

# magic extracts no isolbox, and signoff's schematic reader stops on it, so the detector is
# extracted against its schematic less xiso, and the well goes back in from the schematic,
# whose size is the drawn well's (scripts/deck_lvs.py matches it on the layout)
build/well-less/detector.spice: circuits/detector.spice
	mkdir -p $(@D)
	grep -q '^xiso ' $< && grep -v '^xiso ' $< > $@

build/extracted/detector.spice: build/layout/detector.gds build/well-less/detector.spice
	$(SIGNOFF) extract signoff/detector.toml detector -D schematics=build/well-less -D netlist= \
	  --out build/extract/detector --to build/extracted

build/joined/detector.spice: build/extracted/detector.spice scripts/join_fingers.py circuits/detector.spice
	python3 scripts/join_fingers.py $< -o $@.fingers
	well=$$(grep '^xiso ' circuits/detector.spice) && \
	  { sed '/^\.ends/,$$d' $@.fingers; echo "$$well"; sed -n '/^\.ends/,$$p' $@.fingers; } > $@.new
	grep -q '^xiso ' $@.new && mv $@.new $@ && rm $@.fingers

# recorded runs, failures too, each written to runs/ with its date
# the calibration transients run on the schematic blocks, and make recorded takes
# about 4 hours of cpu time
define record
	mkdir -p runs
	{ date -u +'run of %Y-%m-%d %H:%M UTC'; $(SIGNOFF) sim $(1) --out build/signoff/$@ -j $(JOBS) 2>&1; } \
	  | tee runs/$@.txt
endef

recorded: extraction detector decide lose-bias offset-limit psrr-mismatch hold-start supply-steps power-up offset-samples \
	decide-mismatch comp-corners \
	core-transient crossings crossings-cal stability-margin core-rc ground-path split

# the common-mode path on a package's ground: the ground deck at tt and ss_cold on the
# schematic of the core before the cascode split, as it stood and under each condition of
# runs/ground-path applied to copies, then on the drawn core as built with each part of
# the damping taken out in turn, extracted, with its IIP3 at tt
BEFORE_SPLIT := e89997d
GROUND_PATH := base coils gates decoupling
GROUND_PARTS := as-built separate-coils no-tail
ground-path: $(VENV)/installed $(LAYOUTS) $(JOINED)
	rm -rf build/ground-path
	mkdir -p runs build/ground-path
	for condition in $(GROUND_PATH); do \
	  copy=build/ground-path/$$condition; \
	  mkdir -p $$copy/build && ln -s $(VENV) $$copy/build/venv && \
	  git archive $(BEFORE_SPLIT) | tar -x -C $$copy && \
	  patch -s -d $$copy -p1 < runs/ground-path/base.patch && \
	  if [ $$condition != base ]; then patch -s -d $$copy -p1 < runs/ground-path/$$condition.patch; fi || exit 1; \
	done
	for condition in $(GROUND_PARTS); do \
	  copy=build/ground-path/$$condition; \
	  mkdir -p $$copy/build && ln -s $(VENV) $$copy/build/venv && \
	  git ls-files -z | rsync -a --from0 --files-from=- --ignore-missing-args ./ $$copy/ && \
	  rsync -a build/joined build/layout $$copy/build/ && \
	  if [ $$condition != as-built ]; then patch -s -d $$copy -p1 < runs/ground-path/$$condition.patch; fi || exit 1; \
	done
	for condition in $(GROUND_PATH); do \
	  ( cd build/ground-path/$$condition && $(SIGNOFF) sim signoff/holdtune.toml ground --corner tt,ss_cold --schematic \
	    --out build/signoff/ground -j 2 > ../$$condition.log 2>&1; echo $$? > ../$$condition.status ) & \
	done; wait
	for condition in $(GROUND_PARTS); do \
	  ( cd build/ground-path/$$condition && $(SIGNOFF) sim signoff/holdtune.toml ground --corner tt,ss_cold \
	    --out build/signoff/ground -j 2 > ../$$condition.log 2>&1; \
	    $(SIGNOFF) sim signoff/holdtune.toml iip3 --corner tt --out build/signoff/iip3 > ../$$condition-iip3.log 2>&1 ) & \
	done; wait
	{ date -u +'run of %Y-%m-%d %H:%M UTC'; \
	  for condition in $(GROUND_PATH) $(GROUND_PARTS); do \
	    if [ -f runs/ground-path/$$condition.patch ]; then echo "== $$condition, runs/ground-path/$$condition.patch"; \
	    else echo "== $$condition, the working tree"; fi; \
	    for corner in tt ss_cold; do \
	      echo "-- $$corner"; cat build/ground-path/$$condition/build/signoff/ground/spec/ground/$$corner/ground.txt; \
	    done; \
	    if [ -f build/ground-path/$$condition-iip3.log ]; then grep "^iip3 tt:" build/ground-path/$$condition-iip3.log; fi; \
	  done; \
	} | tee runs/$@.txt
	# a condition that takes the damping out misses the rows by design, so a run counts as
	# made when each corner printed its figures
	for condition in $(GROUND_PATH) $(GROUND_PARTS); do for corner in tt ss_cold; do \
	  grep -q "^ground $$corner: code=" build/ground-path/$$condition.log || exit 1; done; done
	for condition in $(GROUND_PARTS); do grep -q "^iip3 tt: code=" build/ground-path/$$condition-iip3.log || exit 1; done

# the ground deck at ss_cold before the bias block's supply damping, with every block drawn
# and with the comparator, the detector or the bias simulated from its schematic in turn (a
# copy of the configuration without that block's layout), then as built
BEFORE_DAMPING := b210ea9
GROUND_BLOCKS := comparator detector bias
ground-blocks: $(VENV)/installed $(LAYOUTS) $(JOINED)
	rm -rf build/ground-blocks
	mkdir -p runs build/ground-blocks/before/build
	ln -s $(VENV) build/ground-blocks/before/build/venv
	git archive $(BEFORE_DAMPING) | tar -x -C build/ground-blocks/before
	$(MAKE) -C build/ground-blocks/before $(JOINED)
	for block in $(GROUND_BLOCKS); do \
	  awk -v block=$$block '/^\[\[cell\]\]$$/ { held = $$0; next } \
	    held != "" { if ($$0 == "name = \"" block "\"") skip = 1; else print held; held = "" } \
	    skip && /^$$/ { skip = 0; next } !skip { print }' build/ground-blocks/before/signoff/holdtune.toml \
	    > build/ground-blocks/before/signoff/without-$$block.toml; \
	  ! grep -A1 '^\[\[cell\]\]$$' build/ground-blocks/before/signoff/without-$$block.toml \
	    | grep -q "name = \"$$block\"" || exit 1; \
	done
	{ date -u +'run of %Y-%m-%d %H:%M UTC'; \
	  echo "== before the supply damping, $(BEFORE_DAMPING), every block drawn"; \
	  ( cd build/ground-blocks/before && $(SIGNOFF) sim signoff/holdtune.toml ground --corner ss_cold \
	    --out build/signoff/ground 2>&1 ); \
	  for block in $(GROUND_BLOCKS); do \
	    echo "== before the supply damping, $$block from its schematic"; \
	    ( cd build/ground-blocks/before && $(SIGNOFF) sim signoff/without-$$block.toml ground --corner ss_cold \
	      --out build/signoff/ground-$$block 2>&1 ); \
	  done; \
	  echo "== as built"; \
	  $(SIGNOFF) sim signoff/holdtune.toml ground --corner ss_cold --out build/signoff/$@ 2>&1; \
	} | tee runs/$@.txt
	test $$(grep -c '^ground ss_cold: code=' runs/$@.txt) = 5

# gain 00 against the core before the cascode split, both drawn and extracted: the lna deck
# at the corners on each
split: $(VENV)/installed $(LAYOUTS) $(JOINED)
	rm -rf build/split
	mkdir -p runs build/split/before/build
	ln -s $(VENV) build/split/before/build/venv
	git archive $(BEFORE_SPLIT) | tar -x -C build/split/before
	$(MAKE) -C build/split/before build/joined/lna_core.spice build/joined/cap_bank.spice
	{ date -u +'run of %Y-%m-%d %H:%M UTC'; \
	  echo "== before the split, $(BEFORE_SPLIT)"; \
	  ( cd build/split/before && $(SIGNOFF) sim signoff/holdtune.toml lna --corner $(ALL_CORNERS) \
	    --out build/signoff/lna -j $(JOBS) 2>&1 ); \
	  echo "== as built, gain 00"; \
	  $(SIGNOFF) sim signoff/holdtune.toml lna --corner $(ALL_CORNERS) --out build/signoff/$@ -j $(JOBS) 2>&1; \
	} | tee runs/$@.txt

# the joined netlists against signoff's own extraction and the schematic: the small-signal
# decks at every corner, the calibration at tt and ss_hot, and the supply rejection's
# mismatch samples at tt, three runs at a time
extraction: $(VENV)/installed $(LAYOUTS) $(JOINED)
	mkdir -p runs build/extraction
	for netlists in joined stock schematic; do \
	  case $$netlists in stock) flags="$(STOCK)";; schematic) flags=--schematic;; *) flags=;; esac; \
	  { $(SIGNOFF) sim signoff/holdtune.toml lna bank --corner $(ALL_CORNERS) $$flags \
	      --out build/signoff/extraction-$$netlists -j 1; \
	    $(SIGNOFF) sim signoff/holdtune.toml cal --corner tt,ss_hot $$flags \
	      --out build/signoff/extraction-$$netlists-cal -j 2; \
	    $(SIGNOFF) sim signoff/holdtune.toml psrr --corner tt $$flags \
	      --out build/signoff/extraction-$$netlists-psrr -j 2; } > build/extraction/$$netlists.txt 2>&1 & \
	  pids="$$pids $$!"; \
	done; \
	failed=0; for pid in $$pids; do wait $$pid || failed=1; done; \
	{ date -u +'run of %Y-%m-%d %H:%M UTC'; \
	  for netlists in joined stock schematic; do \
	    echo "== $$netlists"; \
	    cat build/extraction/$$netlists.txt; \
	    grep -H 'transient took' build/signoff/extraction-$$netlists-cal/spec/cal/*/command.log; \
	  done; \
	} | tee runs/extraction.txt; \
	exit $$failed

detector: $(VENV)/installed $(LAYOUTS) $(JOINED)
	$(call record,signoff/holdtune.toml $@ --corner $(ALL_CORNERS))

# the corners and the crossings, leaving the mismatch samples to decide-mismatch
decide: $(VENV)/installed $(LAYOUTS) $(JOINED)
	$(call record,$(RECORDED) $@ --corner $(ALL_CORNERS)$(comma)$(CROSSINGS) --samples 0)

hold-start: $(VENV)/installed $(LAYOUTS) $(JOINED)
	$(call record,$(RECORDED) cal_best_low cal_best_high --corner tt --schematic)

supply-steps: $(VENV)/installed $(LAYOUTS) $(JOINED)
	$(call record,$(RECORDED) cal_step_up cal_step_down cal_ramp_up cal_ramp_down --corner tt --schematic)

power-up: $(VENV)/installed $(LAYOUTS) $(JOINED)
	$(call record,$(RECORDED) cal cal_power_up --corner ss_cold$(comma)ss_hot --schematic)

# the whole circuit's first 18 mismatch samples at ss_hot, every block drawn
offset-samples: $(VENV)/installed $(LAYOUTS) $(JOINED)
	$(call record,$(RECORDED) cal_mismatch --corner ss_hot --samples 18)

decide-mismatch: $(VENV)/installed $(LAYOUTS) $(JOINED)
	$(call record,$(RECORDED) decide --corner ss_hot$(comma)ff_cold --samples 30)

# the drawn comparator alone, one instance a finger, at the extreme corners
comp-corners: $(VENV)/installed $(LAYOUTS) $(JOINED)
	$(call record,signoff/comparator.toml comp --corner ss_hot$(comma)ff_cold --samples 30)

core-transient: $(VENV)/installed $(LAYOUTS) $(JOINED)
	$(call record,$(RECORDED) core_tran --corner $(ALL_CORNERS))

# output-to-input coupling far beyond the drawn core's, against the least mu
stability-margin: $(VENV)/installed $(LAYOUTS) $(JOINED)
	$(call record,signoff/holdtune.toml lna --corner $(ALL_CORNERS) --at feedback=1e-18$(comma)10f$(comma)100f)

crossings: $(VENV)/installed $(LAYOUTS) $(JOINED)
	$(call record,$(RECORDED) lna ground modes mode_change bank detector core_tran comp --corner $(CROSSINGS) --samples 0)

crossings-cal: $(VENV)/installed $(LAYOUTS) $(JOINED)
	$(call record,$(RECORDED) cal --corner $(CROSSINGS) --schematic)

# whole-circuit calibration with the comparator offset at the specification's 4 mV of each
# sign, at the corners and crossings, on the extracted core and bank
# The offset source must never reach the product, so each sign runs in its own copy of the
# working tree's tracked files and built blocks, with runs/offset/<sign>.patch applied there.
.PHONY: offset-limit
OFFSET_SIGNS := plus4 minus4
offset-limit: $(VENV)/installed $(LAYOUTS) $(JOINED)
	rm -rf build/offset-limit
	mkdir -p runs build/offset-limit
	for sign in $(OFFSET_SIGNS); do \
	  copy=build/offset-limit/$$sign; \
	  mkdir -p $$copy/build && \
	  git ls-files -z | rsync -a --from0 --files-from=- --ignore-missing-args ./ $$copy/ && \
	  rsync -a build/joined build/layout $$copy/build/ && \
	  patch -s -d $$copy -p1 < runs/offset/$$sign.patch || exit 1; \
	done
	{ date -u +'run of %Y-%m-%d %H:%M UTC'; \
	  for sign in $(OFFSET_SIGNS); do \
	    echo "== $$sign, runs/offset/$$sign.patch"; \
	    ( cd build/offset-limit/$$sign && \
	      $(SIGNOFF) sim $(RECORDED) cal --corner $(ALL_CORNERS),$(CROSSINGS) --out build/signoff/$@ -j $(JOBS) 2>&1 ); \
	    echo $$? > build/offset-limit/$$sign.status; \
	  done; \
	} | tee runs/$@.txt
	for sign in $(OFFSET_SIGNS); do test "$$(cat build/offset-limit/$$sign.status)" = 0 || exit 1; done

# the lose bias's scan on the equation model: the model bench at the corners and crossings,
# then the worst code loss over its tank shifts and offsets with every corner's threshold
# moved alike, in steps of 0.25 mV
.PHONY: lose-bias
lose-bias: $(VENV)/installed $(LAYOUTS) $(JOINED)
	$(call record,$(RECORDED) model --corner $(ALL_CORNERS)$(comma)$(CROSSINGS))
	$(PYTHON) scripts/lose_bias.py build/signoff/$@/spec/model/* | tee -a runs/$@.txt

# supply rejection's 30 mismatch samples at tt and the halves' mismatch for the model
# signoff sim prints only the range of each figure, so each sample's figures are added to
# the record from its own run log.
.PHONY: psrr-mismatch
psrr-mismatch: $(VENV)/installed $(LAYOUTS) $(JOINED)
	$(call record,signoff/holdtune.toml psrr --corner tt --samples 30)
	{ echo "per sample, from build/signoff/$@/spec/psrr/*/run.log"; \
	  for log in build/signoff/$@/spec/psrr/*_sample_*/run.log; do \
	    run=$${log%/run.log}; run=$${run##*/}; \
	    printf 'psrr %s sample %s:' $${run%_sample_*} $${run##*_sample_}; \
	    awk '$$2 == "=" && $$1 ~ /^(rejection_db|side_db|mismatch_pct)$$/ { printf "%s %s=%s", sep, $$1, $$3; sep = "," }' $$log; \
	    echo; \
	  done | sort -n -k4; \
	} >> runs/$@.txt
	$(PYTHON) scripts/halves_mismatch.py runs/$@.txt -o model/halves_mismatch.toml

# the drawn core alone extracted with capacitance only and with resistance, and at tt the
# latter with each input and cascode finger's own gate resistance added, and with the kit's
# rf device option on those fingers instead
# a finger's gate: 7 ohm/sq silicided poly (the kit's rsil), 4 um by 0.13 um fed at both
# ends, w / 12 l squares, 18 ohm, and one 15 ohm poly contact at each end (magic's value), 7.5
GATE_OHMS := 25.4
core-rc: $(VENV)/installed $(LAYOUTS)
	mkdir -p runs build/extracted-rc
	$(SIGNOFF) extract signoff/lna_core.toml lna_core --out build/extract-rc --to build/extracted-rc
	awk -v r=$(GATE_OHMS) '/ sg13_lv_nmos / && $$3 ~ /^(vg[pn]|vcas)/ \
	  { print "Rgate" NR, $$3, $$3 "_g" NR, r; $$3 = $$3 "_g" NR } { print }' \
	  build/extracted-rc/lna_core.spice > build/extracted-rc/lna_core_gate.spice
	sed -E '/ sg13_lv_nmos /{/^X[^ ]+ [^ ]+ (vg[pn]|vcas)/s/$$/ rfmode=1/}' build/extracted-rc/lna_core.spice \
	  > build/extracted-rc/lna_core_rfmode.spice
	{ date -u +'run of %Y-%m-%d %H:%M UTC'; \
	  echo "capacitance only, runs/lna_core_c.toml"; \
	  $(SIGNOFF) sim runs/lna_core_c.toml core --corner $(ALL_CORNERS) --out build/signoff/$@-c -j $(JOBS) 2>&1; \
	  echo "with resistance, signoff/lna_core.toml"; \
	  $(SIGNOFF) sim signoff/lna_core.toml core --corner $(ALL_CORNERS) --out build/signoff/$@-rc -j $(JOBS) 2>&1; \
	  echo "with resistance and $(GATE_OHMS) ohm in each finger's gate, runs/lna_core_gate.toml"; \
	  $(SIGNOFF) sim runs/lna_core_gate.toml core --corner $(ALL_CORNERS) --out build/signoff/$@-gate -j $(JOBS) 2>&1; \
	  echo "with resistance and the rf device option, runs/lna_core_rfmode.toml"; \
	  $(SIGNOFF) sim runs/lna_core_rfmode.toml core --corner tt --out build/signoff/$@-rfmode -j $(JOBS) 2>&1; \
	} | tee runs/$@.txt

clean:
	rm -rf build
