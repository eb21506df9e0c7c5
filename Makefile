# ============================================================================
# Makefile                      Build, tests and sign-off of Vantune
# ============================================================================

SHELL   := /bin/bash
PYTHON  ?= python3
CORNER  ?= tt
CONFIGS := $(wildcard signoff/*.toml)
CORNERS := $(shell $(PYTHON) -c "import tomllib; print(' '.join(c['name'] for c in tomllib.load(open('signoff/vantune.limits.toml', 'rb'))['corner']))")
LIB_HD  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
RTL     := rtl/trim_search.sv
JOBS    ?= $(shell nproc)
CROSS   := $(shell $(PYTHON) -c "import tomllib; print(','.join(c['name'] for f in ('signoff/crossings.toml', 'sweeps/crossings.toml') for c in tomllib.load(open(f, 'rb'))['corner']))")
CORNERS_THIRD := $(shell $(PYTHON) -c "import tomllib; print(' '.join(c['name'] for c in tomllib.load(open('signoff/third_order.toml', 'rb'))['corner']))")
DRIFT   := $(shell $(PYTHON) -c "import tomllib; print(','.join(c['name'] for c in tomllib.load(open('sweeps/drift.toml', 'rb'))['corner']))")
export TMPDIR := /tmp

ifneq ($(MAKECMDGOALS),clean)
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set; it must name the folder that holds sky130A)
endif
endif

.PHONY: install all cosim synth smoke flow model layout extract layout-plot pytest signoff test trim trim-third known-corner known-corner-third crossings offset300 drift holding thd yield plots clean

# The smoke bench runs inside signoff as the row logic_smoke; `make smoke`
# runs it alone.
all: cosim synth

# ---------------------------------------------------------------- logic ---

cosim: build/cosim/trim_search_cosim.vvp build/cosim/trim_search4_cosim.vvp

build/cosim/trim_search_cosim.vvp: $(RTL) rtl/trim_search_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s trim_search_cosim $^

# The 4-bit bank of the third-order filter
build/cosim/trim_search4_cosim.vvp: $(RTL) rtl/trim_search_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s trim_search_cosim -Ptrim_search_cosim.WIDTH=4 $^

synth: build/synth/trim_search.v

# lpflow cells are kept out: abc otherwise maps a latch onto an isolation
# cell, which the latch check would miss.
build/synth/trim_search.v: $(RTL)
	@mkdir -p $(@D)
	yosys -q -l build/synth/yosys.log -p "read_liberty -lib $(LIB_HD); \
	  read_slang $(RTL) --top trim_search; synth -top trim_search -flatten; \
	  dfflibmap -liberty $(LIB_HD) -dont_use sky130_fd_sc_hd__lpflow_*; \
	  abc -D 20000 -liberty $(LIB_HD) -dont_use sky130_fd_sc_hd__lpflow_*; opt_clean; check -assert; \
	  select -assert-none t:*latch* t:*LATCH* t:sky130_fd_sc_hd__dl[rx]*; \
	  tee -q -o build/synth/stat.txt stat -liberty $(LIB_HD); write_verilog -noattr $@"
	@grep -E "cells$$" build/synth/stat.txt | head -1

smoke: build/logic/smoke.vvp
	vvp -n $<

build/logic/smoke.vvp: $(RTL) tests/logic/trim_search_smoke.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# The stock OpenROAD flow on the search logic; signoff runs it as the flow bench.
flow:
	signoff sim signoff/vantune.toml flow --out build/flow

# --------------------------------------------------------------- layout ---

# One script a drawn block; paint.tcl holds the helpers they share.
BLOCKS := $(patsubst layout/%.tcl,%,$(filter-out layout/paint.tcl,$(wildcard layout/*.tcl)))

layout: $(BLOCKS:%=build/layout/%.gds)

# A script prints its size last; no such line means it stopped.
build/layout/%.gds: layout/%.tcl layout/paint.tcl
	@mkdir -p $(@D); rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@grep "^$*:" build/layout/$*.log || { grep -i error build/layout/$*.log | head; rm -f $@; exit 1; }
	@! grep -q "^$*:.* [1-9][0-9]* metal3 clashes" build/layout/$*.log || { rm -f $@; exit 1; }

build/layout/damping_bank.gds: layout/resistor_bank.tcl

# The filter's benches simulate each block's extraction with its parallel
# fingers merged into one device, as the schematic writes it, which halves
# the transistors that ngspice evaluates. Each block's own configuration
# matches the drawing to its schematic first.
extract: $(BLOCKS:%=build/extracted/%.merged.spice)

build/extracted/%.merged.spice: build/layout/%.gds spice/%.sp signoff/%.toml vantune/fingers.py
	@mkdir -p $(@D); rm -f $@
	signoff extract signoff/$*.toml $* > build/extracted/$*.log 2>&1 || { cat build/extracted/$*.log; exit 1; }
	$(PYTHON) -m vantune.fingers build/extracted/$*.spice $@

# Datasheet figures of the drawn blocks; $PYTHON_EXE must have KLayout's
# Python module.
layout-plot: layout
	@[ -n "$$PYTHON_EXE" ] || { echo "PYTHON_EXE is not set; it must name a Python with the klayout module" >&2; exit 2; }
	for block in $(BLOCKS); do $$PYTHON_EXE doc/plot_layout.py build/layout/$$block.gds doc/figures/$${block}_layout.png || exit 1; done

# ---------------------------------------------------------------- tests ---

# The benches and their post scripts import the vantune package.
install:
	$(PYTHON) -m pip install -q --disable-pip-version-check -e ".[test]"

pytest: install
	$(PYTHON) -m pytest -q tests

# The configurations start together and each writes its own log, which is
# printed whole once it ends. They start at once because each empties its
# own run folder first, and a fault run copies the whole build folder. The
# two products and the crossings share the cores, so no more simulators run
# at once than there are cores, because a stability run takes 2.2 to 2.7 GB.
RUNS  := $(patsubst signoff/%.toml,%,$(filter-out %.limits.toml %.cells.toml %.rows.toml,$(CONFIGS)))
CORES := $(shell nproc)
SHARE_vantune     := $(shell echo $$(( ($(CORES) * 3 + 7) / 8 )))
SHARE_third_order := $(SHARE_vantune)
SHARE_crossings   := $(shell echo $$(( $(CORES) > 2 * $(SHARE_vantune) ? $(CORES) - 2 * $(SHARE_vantune) : 1 )))
SHARE_opamp       := 1

signoff: install cosim extract
	@mkdir -p build/logs
	@$(MAKE) --no-print-directory -j $(words $(RUNS)) $(addprefix signoff-,$(RUNS))
	@echo "pending items (signoff/pending):"; cat signoff/pending

signoff-%:
	@start=$$(date +%s); signoff run -j $(or $(SHARE_$*),1) signoff/$*.toml > build/logs/$*.log 2>&1; \
	  status=$$?; cat build/logs/$*.log; echo "signoff/$*.toml took $$(( $$(date +%s) - start )) s"; exit $$status

test: all pytest signoff

# ------------------------------------------------------------- main job ---

# The corner is checked before anything is built.
trim: known-corner install cosim extract
	signoff sim signoff/vantune.toml trim --corner $(CORNER)

# The third order's search at one of its own corners.
trim-third: known-corner-third install cosim extract
	signoff sim signoff/third_order.toml trim --corner $(CORNER)

# Model against the transistors at one corner, as the model bench runs it.
model: known-corner install extract
	signoff sim signoff/vantune.toml model --corner $(CORNER) --out build/model

# ------------------------------------------------------- runs outside CI ---

# Each short bench once at every crossing, kept or not. The log is kept
# beside the run folder, which signoff empties first.
crossings: install cosim extract
	set -o pipefail; signoff sim sweeps/crossings.toml ac stb cm startup startup_latch bank offset trim \
	  --corner $(CROSS) -j $(JOBS) --out build/crossings 2>&1 | tee build/crossings.log

offset300: install extract
	set -o pipefail; signoff sim signoff/vantune.toml offset --corner tt,ss_cold --samples 300 \
	  -j $(JOBS) --out build/offset300 2>&1 | tee build/offset300.log

# Trim at 27 C and 1.8 V at tt, ss and ff, then the held code at -40 C,
# 125 C, 1.62 V and 1.98 V.
drift: install cosim extract
	set -o pipefail; signoff sim sweeps/drift.toml drift --corner $(DRIFT) \
	  -j $(JOBS) --out build/drift 2>&1 | tee build/drift.log

# Trim at ff_cold with a tester that leaves a repeated strobe high.
holding: install cosim extract
	set -o pipefail; signoff sim sweeps/holding.toml holding --corner ff_cold \
	  --out build/holding 2>&1 | tee build/holding.log

# THD at 1.0, 1.5 and 2.0 Vppd at ss_cold, at the code that the search finds.
thd: install cosim extract
	set -o pipefail; signoff sim sweeps/thd.toml thd --corner ss_cold \
	  --out build/thd 2>&1 | tee build/thd.log

# Model trim over 1000 draws of process and mismatch. The logic bench at tt
# leaves the block parameters in its run folder, and the bench runs again
# from them with the longer count, split over the same workers. The plot
# needs matplotlib (make plots installs it).
YIELD_RUN := build/yield/run/spec/logic/tt

yield: install extract
	signoff sim signoff/vantune.toml logic --corner tt --out build/yield/run
	set -o pipefail; $(PYTHON) benches/logic.py --parameters $(YIELD_RUN)/model_parameters.txt \
	  --draws 1000 --corners build/yield/corners.txt --out build/yield/draws | tee build/yield/yield.log
	@grep -q "^failures = 0$$" build/yield/yield.log || { echo "yield: failed checks in build/yield/yield.log" >&2; exit 1; }
	$(PYTHON) doc/plot_yield.py build/yield/corners.txt doc/figures/yield.png

# Datasheet plots from the last signoff run (RUN names it) and the last
# drift run. matplotlib is an optional dependency, installed here only.
plots:
	$(PYTHON) -m pip install -q --disable-pip-version-check ".[plot]"
	$(PYTHON) doc/plot_response.py build/signoff/vantune/spec doc/figures/ac_response.png "$(RUN)"
	$(PYTHON) doc/plot_model.py doc/figures "$(RUN)" build/signoff/vantune/spec
	$(PYTHON) doc/plot_drift.py build/drift/spec doc/figures/drift.png "run DR1, extracted op-amp"
	$(PYTHON) doc/plot_trace.py build/signoff/vantune/spec doc/figures/search_trace.png "$(RUN)"
	$(PYTHON) doc/plot_thd.py build/signoff/vantune/spec doc/figures/thd_spectrum.png "$(RUN)"
	$(PYTHON) doc/plot_loop.py build/signoff/vantune/spec doc/figures/loop_oa1_dm.png "$(RUN)"
	$(PYTHON) doc/plot_codes.py build/signoff/third_order/spec doc/figures/third_order_codes.png "$(RUN)"
	$(PYTHON) doc/plot_held.py build/signoff/third_order/spec doc/figures/third_order_held.png "$(RUN)"

known-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "unknown corner '$(CORNER)'; known corners: $(CORNERS)" >&2; exit 2 ;; esac

known-corner-third:
	@case " $(CORNERS_THIRD) " in *" $(CORNER) "*) ;; \
	  *) echo "unknown corner '$(CORNER)'; known corners: $(CORNERS_THIRD)" >&2; exit 2 ;; esac

clean:
	rm -rf build
