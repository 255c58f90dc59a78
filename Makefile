# Andsam: sub-sampling ring PLL on SKY130

PYTHON ?= python3
VENV := .venv
ACTIVATE := . $(VENV)/bin/activate &&
CORNER ?= tt
BENCH ?= ring

.PHONY: setup loop model bench twins unit unit-debian test signoff plots datasheet clean cases logic logic-synth table crossings layout gear-study hardest closure pump-pair

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# whole loop at transistor level, one corner (typical by default)
loop: setup
	$(ACTIVATE) signoff sim signoff/andsam.toml loop --corner $(CORNER)

# block measurements and the phase-domain model, one corner
model: setup
	$(ACTIVATE) signoff sim signoff/andsam.toml model --corner $(CORNER)

# the pump table: the model's measurements at tt, ss and ff, one table fitted to all three, into the logic's package
table: setup
	$(ACTIVATE) python3 -m model.make_table

# the acquisition gear sized on the model, from the measurements of the last signoff run's model benches (outside CI)
MODEL_RUNS ?= build/signoff/andsam/spec/model
gear-study: setup
	$(ACTIVATE) python3 -m model.gear_study $(MODEL_RUNS)/tt $(MODEL_RUNS)/ss $(MODEL_RUNS)/ff

# the pump pair on the real ring, 20 mismatch samples at tt, ss and ff (outside CI)
pump-pair: setup layout
	$(ACTIVATE) signoff sim corners/pump_pair.toml pump_pair --out build/pump_pair

# the whole loop at tt from loop closure on mismatch sample 3 (outside CI)
closure: setup layout
	$(ACTIVATE) signoff sim corners/closure.toml closure --corner tt -j 1 --out build/closure

# the whole loop at ss from the hand-off budget's hardest start beyond the outer zone (outside CI)
hardest: setup layout
	$(ACTIVATE) signoff sim corners/hardest.toml loop_hardest --corner ss --samples 0 -j 1 --out build/hardest

# one block bench at one corner
bench: setup
	$(ACTIVATE) signoff sim signoff/andsam.toml $(BENCH) --corner $(CORNER)

# the loop on behavioural twins of the blocks named in TWINS (all by default), for bring-up
twins: setup
	$(ACTIVATE) ANDSAM_TWINS=$${TWINS:-all} signoff sim signoff/andsam.toml loop --corner $(CORNER)

# ring tables of the logic bench, one ring run a corner (RUNS holds the runs)
RUNS ?= build/cases
cases: setup
	$(ACTIVATE) python3 tests/cases/ring_cases.py --runs $(RUNS)

# the logic bench alone, and a synthesis that must leave no latch
logic: setup
	$(ACTIVATE) signoff sim signoff/andsam.toml logic

logic-synth:
	yosys -q -p "read_slang rtl/*.sv --top andsam_ctrl; synth -top andsam_ctrl; check -assert; select -assert-none t:*latch* t:*LATCH*"

# the datasheet from doc/datasheet.in.md and the last whole signoff run (run make test first); RUN names that run
DRAWN ?= sspd=163.0x81.5
datasheet: setup
	@test -n "$(RUN)" || { echo "error: give RUN, the run's name in words, such as RUN='the clean-clone CI of 2026-12-22, 14:02 UTC'" >&2; exit 1; }
	$(ACTIVATE) python -m andsam_meas.datasheet --values build/signoff/andsam/spec/values.csv --run "$(RUN)" \
	  --netlist build/signoff/andsam/spec/loop/tt/cells.spice --drawn $(DRAWN)

unit: setup
	$(ACTIVATE) python -m pytest -q tests

# the same unit tests under Debian's own Python, which a fresh machine may have alone
DEBIAN_PYTHON ?= /usr/bin/python3
DEBIAN_VENV := .venv-debian

$(DEBIAN_VENV)/.done: requirements.txt
	$(DEBIAN_PYTHON) -m venv $(DEBIAN_VENV)
	$(DEBIAN_VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

unit-debian: $(DEBIAN_VENV)/.done
	$(DEBIAN_VENV)/bin/python --version
	$(DEBIAN_VENV)/bin/python -m pytest -q tests

# the drawn sampling detector: Magic draws it from the kit's generators into build/layout, then the loop's netlists
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set, so Magic has no SKY130 technology"; exit 1; }
	mkdir -p build/layout
	rm -f build/layout/sspd.gds build/extracted/sspd.spice build/layout/sspd_merged.spice build/layout/sspd_reduced.spice
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sspd.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s build/layout/sspd.gds || { tail -n 20 build/layout/magic.log; echo "error: Magic wrote no build/layout/sspd.gds"; exit 1; }
	signoff extract signoff/sspd.toml sspd
	python3 layout/merge_parallel.py build/extracted/sspd.spice build/layout/sspd_merged.spice
	python3 layout/reduce.py build/layout/sspd_merged.spice build/layout/sspd_reduced.spice

# both configurations side by side: the drawn block's own on two cores, its log printed once the loop's run ends;
# it runs at normal priority, because behind the loop's runs its pump runs passed their 30-minute time-out
signoff: setup layout
	@mkdir -p build
	@$(ACTIVATE) { signoff run signoff/sspd.toml -j 2 > build/sspd-signoff.log 2>&1 & block=$$!; \
	  signoff run signoff/andsam.toml; loop=$$?; \
	  wait $$block; drawn=$$?; \
	  echo "== signoff run signoff/sspd.toml"; cat build/sspd-signoff.log; \
	  test $$loop -eq 0 && test $$drawn -eq 0; }

test: unit unit-debian signoff

# each block's shortest bench once at each crossing, three runs at a time, then one table (outside CI)
CROSSINGS := ss_cold ff_hot_low ss_passives_low ff_passives_high
CROSSING_BENCHES := ring divider pumps helper filter_hold vmid_step deadzone duty detector
CROSSING_RUNS := build/crossings

crossings: setup
	rm -rf $(CROSSING_RUNS)
	mkdir -p $(CROSSING_RUNS)
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do echo $$bench $$corner; done; done | \
	  xargs -P 3 -L 1 sh -c '$(ACTIVATE) signoff sim -j 1 corners/crossings.toml $$0 --corner $$1 \
	    $$(test $$0 = pumps && echo --samples 0) --out $(CROSSING_RUNS)/$$0_$$1 > $(CROSSING_RUNS)/$$0_$$1.log 2>&1; \
	    echo "exit $$?" >> $(CROSSING_RUNS)/$$0_$$1.log'
	$(ACTIVATE) python3 -m andsam_meas.crossings $(CROSSING_RUNS) --benches $(CROSSING_BENCHES) --corners $(CROSSINGS) \
	  > $(CROSSING_RUNS)/table.md; status=$$?; cat $(CROSSING_RUNS)/table.md; exit $$status

clean:
	rm -rf build

# the committed plots, redrawn from the last signoff run's logs (run make test first)
plots: setup
	for corner in tt ss ff; do \
	  $(ACTIVATE) python -m andsam_meas.plots tuning build/signoff/andsam/spec/ring/$$corner/run.log doc/tuning_$$corner.png "ring tuning at $$corner (schematic, real loads)" || exit 1; \
	done
	$(ACTIVATE) python -m andsam_meas.plots lock build/signoff/andsam/spec/loop/tt/loop.json doc/lock_tt.png "whole transistor loop at tt (drawn sspd extracted, the rest schematic)"
	$(ACTIVATE) python -m model.plot_noise build/signoff/andsam/spec/model/tt/jitter.json doc/phase_noise_tt.png
