# SSCG build and checks
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
COSIM := build/cosim/spread_cosim.vvp

APT_PACKAGES := rsync
SETUP := build/.setup

.PHONY: all setup cosim layout loop quadrature-yield quadrature-run quadrature-sigma quadrature-power quadrature-supply lock-compare test pytest logic signoff plots lock clean

all: loop

# packages the checks use, installed once per machine (apt only where a tool is missing)
setup: $(SETUP)

$(SETUP): requirements.txt
	@missing=""; for package in $(APT_PACKAGES); do \
	  command -v $$package >/dev/null || missing="$$missing $$package"; \
	done; \
	if [ -n "$$missing" ]; then \
	  export DEBIAN_FRONTEND=noninteractive; \
	  apt-get update -qq && apt-get install -y -qq $$missing >/dev/null; \
	fi
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@for tool in ngspice iverilog vvp verilator openvaf yosys magic $(SIGNOFF); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	@mkdir -p $(dir $@) && touch $@

cosim: $(COSIM)

$(COSIM): $(SETUP) model/cosim/spread_cosim.sv model/cosim/build.sh rtl/spread.sv rtl/triangle.sv rtl/mash111.sv
	bash model/cosim/build.sh build/cosim

# drawn blocks: each script writes its GDS and LEF into build/layout
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := div2 qbuf

layout: $(foreach cell,$(LAYOUTS),build/layout/$(cell).gds)

build/layout/%.gds: layout/%.tcl $(SETUP)
	@mkdir -p build/layout && rm -f $@ build/layout/$*.lef
	timeout 900 $(MAGIC) $< < /dev/null > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log >&2; exit 1; }
	@test -s $@ && test -s build/layout/$*.lef || { echo "layout: $< wrote no GDS or LEF" >&2; exit 1; }
	@# the kit's via procedures only print when a box is too small, and Magic goes on after a Tcl error
	@if grep -E "must be at least|invalid command name|can't read|no such variable|^Error" build/layout/$*.log >&2; then \
	  rm -f $@; echo "layout: $< met an error (build/layout/$*.log)" >&2; exit 1; \
	fi

# main job: the loop at the typical corner and its table
# signoff sim also exits 1 for a row that is printed and missed, so we end 0 when every
# row has a figure (met or missed) and fail only when a run gave none.
# signoff keeps the bench's output in its log until the end, so we follow the log's progress lines.
LOOP_TABLE := build/signoff/sscg.sim.loop/spec/table.md
LOOP_LOG := build/signoff/sscg.sim.loop/spec/loop/tt/command.log

loop: cosim layout
	@rm -f $(LOOP_TABLE) $(LOOP_LOG); \
	( tail -F -n +1 --pid=$$$$ $(LOOP_LOG) 2>/dev/null | grep --line-buffered -E '^\[|^loop bench' >&2 & ); \
	$(SIGNOFF) sim signoff/sscg.toml loop --corner tt || true
	@test -s $(LOOP_TABLE) || { echo "loop: no results table" >&2; exit 1; }
	@cat $(LOOP_TABLE)
	@if awk -F'|' 'NR > 2 && $$9 !~ /^ *(met|missed) /' $(LOOP_TABLE) | grep -q .; then \
	  echo "loop: a row has no figure" >&2; exit 1; \
	fi

# quadrature yield: 200 mismatch samples at tt and ss_hot, and CI's 20 at both crossings at 1.71 V, outside CI
# As for the loop, a missed row still leaves its tables, which are the result we want.
YIELD := build/signoff/sscg.yield
YIELD_RUNS := $(YIELD)/corners $(YIELD)/slow_cold $(YIELD)/fast_hot

quadrature-yield: layout
	@rm -rf $(YIELD)
	@$(SIGNOFF) sim signoff/sscg.toml divider --samples 200 --corner tt,ss_hot --out $(YIELD)/corners || true
	@$(SIGNOFF) sim signoff/sscg.toml divider --samples 20 --corner ss_hot --at temp=-40 --at vdd=1.71 --out $(YIELD)/slow_cold || true
	@$(SIGNOFF) sim signoff/sscg.toml divider --samples 20 --corner ff_cold --at temp=125 --at vdd=1.71 --out $(YIELD)/fast_hot || true
	@for run in $(YIELD_RUNS); do \
	  test -s $$run/spec/table.md || { echo "quadrature-yield: no results table in $$run" >&2; exit 1; }; \
	  cat $$run/spec/table.md; \
	done
	$(PYTHON) benches/quad_yield.py $(YIELD_RUNS)

# one nominal quad run at tt on the drawn blocks, for the two breakdowns below
SIGMA_RUN := build/signoff/quadrature.sim.quad/spec/quad/tt

quadrature-run: layout
	@rm -rf $(SIGMA_RUN); $(SIGNOFF) sim signoff/quadrature.toml quad --corner tt --samples 0 || true
	@test -s $(SIGMA_RUN)/cells.spice || { echo "quadrature-run: the quad run left no netlist" >&2; exit 1; }

# phase error carried by each device group: one-sigma offsets one device at a time, outside CI
quadrature-sigma: quadrature-run
	$(PYTHON) benches/quad_sensitivity.py $(SIGMA_RUN) build/quadrature_sigma

# the Q buffers' supply 10 mV above the I buffers', nominal devices
quadrature-supply: quadrature-run
	$(PYTHON) benches/quad_supply.py $(SIGMA_RUN) build/quadrature_supply

# power of each buffer stage, one supply a stage
quadrature-power: quadrature-run
	$(PYTHON) benches/quad_power.py $(SIGMA_RUN) build/quadrature_power

# one lock run of the model bench at tt on the Verilated control logic and on its Icarus image, outside CI
MODEL_TT := build/signoff/sscg.sim.model/spec/model/tt

lock-compare: cosim layout
	@rm -rf $(MODEL_TT); $(SIGNOFF) sim signoff/sscg.toml model --corner tt || true
	$(PYTHON) -m model.lock_compare $(MODEL_TT)

test: pytest logic signoff

pytest: $(SETUP)
	$(PYTHON) -m pytest -q tests

logic: $(SETUP)
	bash tb/run_logic.sh build/logic

# every configuration, whole
signoff: cosim layout
	@set -e; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config; \
	done

# document plots from the last whole run, and the drawn blocks
plots: layout
	$(PYTHON) -m model.plots build/signoff/sscg doc/plots
	$(PYTHON_EXE) layout/plot.py build/layout doc/plots $(LAYOUTS)
	$(PYTHON_EXE) flow/plot.py build/signoff/sscg/spec/flow/tt/flow/results/sky130hd/sscg_ctrl/base/6_final.gds \
	  doc/plots/layout_logic.png

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
