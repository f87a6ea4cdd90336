# Modulator macro

PYTHON ?= python3
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG := signoff/modulator.toml
CONFIGS := $(filter-out %.limits.toml signoff/dev_%,$(wildcard signoff/*.toml))

.PHONY: all venv rtl tran test pytest signoff clean

all: tran

# pinned Python packages of the measurement code
venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

include rtl/Makefile.inc

# main job: the tt transistor run, SNDR, power and the PSD plot
tran: venv rtl
	signoff sim $(CONFIG) tran --corner tt
	cp build/signoff/modulator.sim.tran/spec/tran/tt/psd.png build/psd_tt.png
	@echo "PSD plot: build/psd_tt.png"

pytest: venv
	$(VENV)/bin/python -m pytest -q tests

# every configuration, whole
signoff: venv rtl
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: pytest signoff

clean:
	rm -rf build
