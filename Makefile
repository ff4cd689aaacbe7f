# SSCG build and checks
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
COSIM := build/cosim/spread_cosim.vvp

.PHONY: all cosim loop test pytest logic signoff plots lock clean

all: loop

cosim: $(COSIM)

$(COSIM): model/cosim/spread_cosim.sv model/cosim/build.sh rtl/spread.sv rtl/triangle.sv rtl/mash111.sv
	bash model/cosim/build.sh build/cosim

# main job: the loop at the typical corner
loop: cosim
	$(SIGNOFF) sim signoff/sscg.toml loop --corner tt
	@cat build/signoff/sscg.sim.loop/spec/table.md

test: pytest logic signoff

pytest:
	$(PYTHON) -m pytest -q tests

logic:
	bash tb/run_tb.sh build/tb

# every configuration, whole
signoff: cosim
	@set -e; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config; \
	done

# document plots from the last whole run
plots:
	$(PYTHON) -m model.plots build/signoff/sscg doc/plots

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
