# Modulator macro

PYTHON ?= python3
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG := signoff/modulator.toml
CONFIGS := $(filter-out %.limits.toml signoff/dev_%,$(wildcard signoff/*.toml))

.PHONY: all venv rtl tran tran-macro test pytest signoff signoff-modulator signoff-leaves step-check layout macro layout-picture crossings model-sweep datasheet clean

all: tran

# pinned Python packages of the measurement code
venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

include rtl/Makefile.inc

# main job: the tt transistor run, SNDR, power and the PSD plot
tran: venv rtl layout
	signoff sim $(CONFIG) tran --corner tt
	cp build/signoff/modulator.sim.tran/spec/tran/tt/psd.png build/psd_tt.png
	@echo "PSD plot: build/psd_tt.png"

pytest: venv macro
	$(VENV)/bin/python -m pytest -q tests

# drawn leaves, each by its own Magic script from the kit's device generators, in a folder of
# its own so that generated device cells never meet
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUT_CELLS := integrator_core integrator2_core integrator1_rc integrator2_rc summer dac comparator retimer

layout: $(LAYOUT_CELLS:%=build/layout/%.gds) $(LAYOUT_CELLS:%=build/merged/%.spice)

# the whole macro: top cell, LEF abstract and its merged extraction
macro: build/layout/modulator.gds build/layout/modulator.lef build/merged/modulator.spice
build/layout/modulator.gds: $(LAYOUT_CELLS:%=build/layout/%.gds)
build/layout/modulator.lef: build/layout/modulator.gds layout/lef.py circuits/modulator.spice
	$(KLAYOUT_PYTHON) layout/lef.py $< $@ circuits/modulator.spice
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	rm -rf build/layout/$*
	mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl </dev/null >magic.log 2>&1
	@grep -E "^(drawing|pattern|placed|routing|routed|$*:|wrote|Error)" build/layout/$*/magic.log
	@! grep -q "^Error parsing" build/layout/$*/magic.log
	@test -s build/layout/$*/$*.gds || { echo "Magic wrote no GDS; see build/layout/$*/magic.log"; exit 1; }
	cp build/layout/$*/$*.gds $@

# Each leaf's extraction, LVS-matched by signoff, with parallel fingers merged into one device
# of nf fingers, which the configurations simulate; it keeps every wiring capacitance.
build/merged/%.spice: build/layout/%.gds layout/merge_fingers.py
	@mkdir -p build/merged
	signoff extract layout/extract.toml $* >build/merged/$*.log 2>&1 || { cat build/merged/$*.log; exit 1; }
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@

# outside CI: the tt transistor run on the whole macro extracted, top wiring included
tran-macro: venv rtl macro
	signoff sim layout/macro_tran.toml tran --corner tt --out build/tran_macro

layout-picture: layout macro
	for cell in $(LAYOUT_CELLS) modulator; do \
	  $(KLAYOUT_PYTHON) layout/picture.py build/layout/$$cell.gds doc/$$cell.png || exit 1; \
	done

# every configuration, whole: the modulator's long run beside the leaves' short ones, one after
# another, each run's output printed whole when it ends
LEAF_CONFIGS := $(filter-out signoff/modulator.toml,$(CONFIGS))
define run_config
log=build/logs/$$(basename $(1) .toml).log; echo "signoff run $(1) started"; \
signoff run $(1) >$$log 2>&1; status=$$?; \
echo "signoff run $(1) ended"; cat $$log; test $$status -eq 0
endef

signoff: venv rtl layout macro
	@mkdir -p build/logs
	@$(MAKE) --no-print-directory -j2 signoff-modulator signoff-leaves

signoff-modulator:
	@$(call run_config,signoff/modulator.toml)

signoff-leaves:
	@for config in $(LEAF_CONFIGS); do \
	  $(call run_config,$$config) || exit 1; \
	done

# outside-CI crossings of supply, temperature and passives, two runs at a time
CROSSING_CONFIG := crossings/crossings.toml
CROSSING_CORNERS := ff_hot_low_vdd ss_cold_high_vdd ss_cold_low_rc ff_hot_high_rc
CROSSING_BENCHES := incremental stability comparator summer retimer wakeup
CROSSING_LOGS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench)_$(corner).log))

crossings: venv rtl layout
	rm -f $(CROSSING_LOGS)
	$(MAKE) --no-print-directory -j2 $(CROSSING_LOGS)
	$(VENV)/bin/python crossings/report.py $(CROSSING_CONFIG) $(CROSSING_LOGS)

# A run that fails still leaves its log, ending in its exit status, so the report can name it.
build/crossings/%.log:
	@mkdir -p $(dir $@)
	@stem=$*; bench=$${stem%%_*}; corner=$${stem#*_}; \
	command="signoff sim $(CROSSING_CONFIG) $$bench --corner $$corner --samples 0 --out build/crossings/$*"; \
	echo "crossings: $$bench at $$corner started"; \
	{ echo "$$command"; $$command; echo "exit status $$?"; } >$@.part 2>&1; \
	mv $@.part $@; \
	echo "crossings: $$bench at $$corner done"; \
	grep -E "^(row |exit status)" $@ | sed "s/^/  $$bench $$corner: /"

# outside CI: one incremental conversion at ff_hot at the bench's settings and at reltol 1e-4
# with 0.2 ns steps through each decision, compared bit by bit
step-check: venv rtl layout
	rm -rf build/step_check
	signoff sim $(CONFIG) incremental --corner ff_hot --samples 0 --out build/step_check/bench
	signoff sim $(CONFIG) incremental --corner ff_hot --samples 0 --at step_check=1 --out build/step_check/fine
	$(VENV)/bin/python benches/step_check.py build/step_check/bench/spec/incremental/ff_hot \
	  build/step_check/fine/spec/incremental/ff_hot_step_check_1.0

# outside CI: the model over RC scale and clock duty, into doc/model_sweep.rst and its plot
MODEL_PARAMS ?= tests/cases/model_params_tt.txt
model-sweep: venv
	$(VENV)/bin/python model/sweep.py --params $(MODEL_PARAMS) --jobs 2

# the datasheet, from the results of a whole sign-off run in build/signoff (make signoff)
datasheet: venv
	$(VENV)/bin/python doc/plots.py --run build/signoff
	$(PYTHON) doc/datasheet.py --run build/signoff --out doc/datasheet.rst

test: pytest signoff

clean:
	rm -rf build
