# Andsam: sub-sampling ring PLL on SKY130

PYTHON ?= python3
VENV := .venv
ACTIVATE := . $(VENV)/bin/activate &&
CORNER ?= tt
BENCH ?= ring

.PHONY: setup loop bench twins unit test signoff plots clean

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# whole loop at transistor level, one corner (typical by default)
loop: setup
	$(ACTIVATE) signoff sim signoff/andsam.toml loop --corner $(CORNER)

# one block bench at one corner
bench: setup
	$(ACTIVATE) signoff sim signoff/andsam.toml $(BENCH) --corner $(CORNER)

# the loop on behavioural twins of the blocks named in TWINS (all by default), for bring-up
twins: setup
	$(ACTIVATE) ANDSAM_TWINS=$${TWINS:-all} signoff sim signoff/andsam.toml loop --corner $(CORNER)

unit: setup
	$(ACTIVATE) python -m pytest -q tests

signoff: setup
	$(ACTIVATE) signoff run signoff/andsam.toml

test: unit signoff

clean:
	rm -rf build

# the committed plots, redrawn from the last signoff run's logs (run make test first)
plots: setup
	$(ACTIVATE) python -m andsam_meas.plots tuning build/signoff/andsam/spec/ring/tt/run.log doc/tuning_tt.png "ring tuning at tt (schematic, real loads)"
	$(ACTIVATE) python -m andsam_meas.plots lock build/signoff/andsam/spec/loop/tt/loop.json doc/lock_tt.png "whole transistor loop at tt (schematic)"
