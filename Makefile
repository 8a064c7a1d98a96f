# sicring: benches, model, logic, tests. Every target sets itself up (make setup) on a fresh machine.
SHELL := /bin/bash
CORNERS := tt ss ff
BLOCKS := ring bias vco buf
CONFIG := signoff/sicring.toml
VENV := $(CURDIR)/.venv
export PATH := $(VENV)/bin:$(PATH)
PYTHON ?= python3
RUNS := build/signoff
# the design targets run at the typical corner unless CORNER names another
CORNER ?= tt
# follow a bench's run folder while it runs, so each point and settling check shows as it comes
FOLLOW = python3 benches/follow.py $(RUNS)/$(1) --

.PHONY: setup bench loop model logic test unit sweeps layout extract flow datasheet check-corner

setup: $(VENV)/.done
$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "unknown CORNER '$(CORNER)': choose one of $(CORNERS)" >&2; exit 2;; esac

# The design targets write their plots even when a row they print is missed, and then exit
# with the sign-off command's status: a row missed or a run failed is never a quiet success.
SIM_STATUS = if [ $$status -ne 0 ]; then echo "signoff sim exited $$status: a row above is missed or a run failed (signoff/pending lists the rows not met yet)" >&2; fi; exit $$status

# one block's bench at one corner and its temperatures and supplies; the tuning plot takes the
# ring's runs that made every band's curve (the temperature and supply extremes)
bench: setup extract
	@case " $(BLOCKS) " in *" $(BLOCK) "*) ;; *) echo "unknown BLOCK '$(BLOCK)': choose one of $(BLOCKS)" >&2; exit 2;; esac
	@$(MAKE) --no-print-directory check-corner CORNER=$(CORNER)
	@status=0; \
	 if [ "$(BLOCK)" = vco ]; then $(call FOLLOW,vco.sim.vco) signoff sim signoff/vco.toml vco --corner $(CORNER) || status=$$?; \
	 else $(call FOLLOW,sicring.sim.$(BLOCK)) signoff sim $(CONFIG) $(BLOCK) --corner $(CORNER) || status=$$?; fi; \
	 if [ "$(BLOCK)" = ring ]; then \
	  python3 benches/plots.py tuning doc/plots/tuning_$(CORNER).png \
	    $$(ls $(RUNS)/sicring.sim.ring/spec/ring/$(CORNER)*/tuning.csv | xargs -n1 dirname | sort) && \
	  echo "wrote doc/plots/tuning_$(CORNER).png; model parameters in $(RUNS)/sicring.sim.ring/spec/ring/$(CORNER)*/" \
	  || status=1; fi; \
	 $(SIM_STATUS)

# the whole transistor loop at one corner, until its phase error has settled
loop: setup extract
	@$(MAKE) --no-print-directory check-corner CORNER=$(CORNER)
	@status=0; \
	 $(call FOLLOW,sicring.sim.loop) signoff sim $(CONFIG) loop --corner $(CORNER) || status=$$?; \
	 python3 benches/plots.py lock doc/plots/lock_$(CORNER).png $(RUNS)/sicring.sim.loop/spec/loop/$(CORNER) \
	  && echo "wrote doc/plots/lock_$(CORNER).png" || status=1; \
	 $(SIM_STATUS)

# the sampled loop model on this corner's block measurements
model: setup extract
	@$(MAKE) --no-print-directory check-corner CORNER=$(CORNER)
	@status=0; \
	 $(call FOLLOW,sicring.sim.model) signoff sim $(CONFIG) model --corner $(CORNER) || status=$$?; \
	 for run in $(RUNS)/sicring.sim.model/spec/model/$(CORNER)*/; do \
	  name=$$(basename $$run); \
	  if ! grep -q "^jitter_ps" $$run/command.log 2>/dev/null; then echo "no phase-noise plot at $$name: no jitter printed there"; continue; fi; \
	  cp $$run/phase_noise.png doc/plots/phase_noise_$$name.png && echo "wrote doc/plots/phase_noise_$$name.png" \
	  || status=1; done; \
	 $(SIM_STATUS)

# the control logic's cocotb cases around the loop model, and its reset test
logic: setup
	signoff sim $(CONFIG) logic

unit: setup
	python3 -m pytest -q tests

# The whole sign-off run of each configuration and the unit tests, side by side: the drawn
# VCO's configuration and the tests fill the cores that the main one leaves idle between its
# waves and in its faults. Each writes its own log, printed whole when all have ended.
test: setup extract
	signoff lock
	mkdir -p build
	status=0; \
	signoff run signoff/vco.toml >build/test-vco.log 2>&1 & vco=$$!; \
	python3 -m pytest -q tests >build/test-unit.log 2>&1 & unit=$$!; \
	signoff run $(CONFIG) || status=1; \
	wait $$vco || status=1; \
	echo; echo "=== signoff run signoff/vco.toml (run beside the one above) ==="; cat build/test-vco.log; \
	wait $$unit || status=1; \
	echo; echo "=== unit tests (run beside the sign-off) ==="; cat build/test-unit.log; \
	exit $$status

# long runs outside the sign-off, recorded in doc/sweeps.md (failures too); SWEEPS_ARGS passes
# options on, such as --params-from build/signoff/sicring/spec to take the model's parameter
# files from a sign-off run in place of running the model bench at each point
SWEEPS_ARGS ?=
sweeps: setup extract
	python3 benches/sweeps.py $(SWEEPS_ARGS)

# the drawn VCO from its Magic script, and its picture
VCO_GDS := build/vco/vco.gds
VCO_JOINED := build/vco/vco_joined.spice

layout: $(VCO_GDS)
	klayout -zz -r layout/png.py -rd gds=$(VCO_GDS) -rd png=doc/plots/vco_layout.png -rd width=1200

$(VCO_GDS): layout/vco.tcl
	rm -rf build/vco && mkdir -p build/vco
	(cd build/vco && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  ../../layout/vco.tcl </dev/null >magic.log 2>&1) || { tail -20 build/vco/magic.log; exit 1; }
	@grep "^vco:" build/vco/magic.log
	@test -s $@ || { echo "make layout: no $@, see build/vco/magic.log" >&2; exit 1; }

# the drawn VCO's extraction with each device's fingers joined (one finger, multiplied), which
# every bench simulates, so every design target builds it first
extract: $(VCO_JOINED)
$(VCO_JOINED): $(VCO_GDS) ip/vco.spice signoff/vco.toml layout/join_fingers.py
	signoff extract -D joined= signoff/vco.toml vco
	python3 layout/join_fingers.py build/extracted/vco.spice $@

# the control logic through the OpenROAD flow, with Magic's DRC and Netgen's LVS
flow: setup
	signoff sim $(CONFIG) flow

# the datasheet's results and area from a sign-off run; RUN names the run, else the commit is named
VALUES ?= build/signoff/sicring/spec/values.csv
RUN ?=
datasheet:
	python3 doc/results.py --values "$(VALUES)" --run "$(RUN)"
