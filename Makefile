# sicring: benches, loop, tests. Every target sets itself up (make setup) on a fresh machine.
#   make bench BLOCK=ring CORNER=ss   the ring bench at one corner (its temperatures and supplies), tuning plot
#   make loop CORNER=tt               the whole transistor loop at one corner, lock-transient plot
#   make test                         the whole sign-off run, then the bench script's unit tests
SHELL := /bin/bash
CORNERS := tt ss ff
BLOCKS := ring bias
CONFIG := signoff/sicring.toml
VENV := $(CURDIR)/.venv
export PATH := $(VENV)/bin:$(PATH)
PYTHON ?= python3

.PHONY: setup bench loop test unit model logic layout datasheet sweeps check-corner

setup: $(VENV)/.done
$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "unknown CORNER '$(CORNER)': choose one of $(CORNERS)" >&2; exit 2;; esac

bench: setup
	@case " $(BLOCKS) " in *" $(BLOCK) "*) ;; *) echo "unknown BLOCK '$(BLOCK)': choose one of $(BLOCKS)" >&2; exit 2;; esac
	@$(MAKE) --no-print-directory check-corner CORNER=$(CORNER)
	signoff sim $(CONFIG) $(BLOCK) --corner $(CORNER)
	@if [ "$(BLOCK)" = ring ]; then \
	  python3 benches/plots.py tuning docs/plots/tuning_$(CORNER).png \
	    $$(ls -d build/signoff/sicring.sim.ring/spec/ring/$(CORNER)*/ | sort) && \
	  echo "wrote docs/plots/tuning_$(CORNER).png"; fi

loop: setup
	@$(MAKE) --no-print-directory check-corner CORNER=$(CORNER)
	signoff sim $(CONFIG) loop --corner $(CORNER)
	python3 benches/plots.py lock docs/plots/lock_$(CORNER).png build/signoff/sicring.sim.loop/spec/loop/$(CORNER)
	@echo "wrote docs/plots/lock_$(CORNER).png"

unit: setup
	python3 -m pytest -q tests

test: setup
	signoff lock
	signoff run $(CONFIG)
	python3 -m pytest -q tests

logic: setup
	signoff sim $(CONFIG) logic

model layout datasheet sweeps:
	@echo "make $@: not built yet; the specification's part it covers stands in signoff/pending" >&2; exit 1
