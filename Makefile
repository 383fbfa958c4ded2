# maprf build. `make` (or `make rtl`) synthesises the input registers, rtl/rf_ctrl.sv, to the
# kit's sg13g2 standard cells and writes, under build/rtl/ (generated, never committed):
#   rf_ctrl.sp   SPICE for ngspice: rf_ctrl_ctl (the 15 control and address registers) and
#                rf_ctrl_data with DW = 1 (the simulated column's data register), supplies last
#   rf_ctrl.v    gate-level Verilog of the whole rf_ctrl, DW = 16, for the logic's flow
#   *.json, *.log, *.stat.txt   Yosys netlists, logs and cell statistics
# Needs yosys (with read_slang built in), python3 and the kit under $PDK_ROOT.

YOSYS   ?= yosys
PYTHON  ?= python3
KIT     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KITSPICE := $(KIT)/spice/sg13g2_stdcell.spice
DW      ?= 16

RTL_SRC := rtl/rf_ctrl.sv scripts/synth_ctrl.tcl
SYNTH   = TMPDIR=/tmp SYNTH_LIBERTY=$(LIBERTY) $(YOSYS) -q -l $@.log -c scripts/synth_ctrl.tcl

.PHONY: all rtl clean-rtl tools-synth
all: rtl layout
rtl: build/rtl/rf_ctrl.sp build/rtl/rf_ctrl.v

# A clear stop when a tool or the kit is missing (order-only: it never forces a rebuild).
tools-synth:
	@command -v $(YOSYS) >/dev/null 2>&1 || { echo "make: '$(YOSYS)' not found: install Yosys (0.40 or later, read_slang built in) or set YOSYS=" >&2; exit 1; }
	@$(YOSYS) -q -p 'help read_slang' >/dev/null 2>&1 || { echo "make: '$(YOSYS)' has no read_slang: a Yosys with the slang frontend built in is needed" >&2; exit 1; }
	@command -v $(PYTHON) >/dev/null 2>&1 || { echo "make: '$(PYTHON)' not found: install Python 3 or set PYTHON=" >&2; exit 1; }
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set (the IHP SG13G2 kit's parent folder)" >&2; exit 1; }
	@test -f "$(LIBERTY)" || { echo "make: the kit's Liberty file is missing: $(LIBERTY)" >&2; exit 1; }
	@test -f "$(KITSPICE)" || { echo "make: the kit's standard-cell SPICE is missing: $(KITSPICE)" >&2; exit 1; }

build/rtl:
	mkdir -p $@

build/rtl/rf_ctrl_ctl.json: $(RTL_SRC) | tools-synth build/rtl
	SYNTH_TOP=rf_ctrl_ctl SYNTH_JSON=$@ $(SYNTH)

build/rtl/rf_ctrl_data_dw1.json: $(RTL_SRC) | tools-synth build/rtl
	SYNTH_TOP=rf_ctrl_data SYNTH_DW=1 SYNTH_JSON=$@ $(SYNTH)

build/rtl/rf_ctrl.sp: build/rtl/rf_ctrl_ctl.json build/rtl/rf_ctrl_data_dw1.json scripts/json2spice.py | tools-synth
	$(PYTHON) scripts/json2spice.py --kit $(KITSPICE) --out $@ \
	    --note "$(shell $(YOSYS) -V 2>/dev/null); rf_ctrl_ctl as in rtl/rf_ctrl.sv, rf_ctrl_data with DW = 1 (one column data bit)" \
	    build/rtl/rf_ctrl_ctl.json build/rtl/rf_ctrl_data_dw1.json

build/rtl/rf_ctrl.v: $(RTL_SRC) | tools-synth build/rtl
	SYNTH_TOP=rf_ctrl SYNTH_DW=$(DW) SYNTH_VERILOG=$@ $(SYNTH)

clean-rtl:
	rm -rf build/rtl

# --- benches, demo, tests and the whole check ------------------------------------------------
# `make benches` rewrites the generated slice benches (rw, read, power, leak) from
# benches/gen_benches.py; they are committed, and `make test` checks they are current.
# `make demo` builds the registers and the drawn column, runs the write-read bench at the typical
# corner, then the read bench, and prints their rows; it fails when a run fails or measures nothing. `make test` runs the project's own tests (tests/run_tests.py).
# `make check` is what CI runs: .ci/run.
.PHONY: benches demo blocks test check

benches:
	$(PYTHON) benches/gen_benches.py

DEMO_OUT := build/demo
demo: rtl layout
	@command -v signoff >/dev/null 2>&1 || { echo "make: signoff not found (the project's sign-off command)" >&2; exit 1; }
	@mkdir -p $(DEMO_OUT)
	@for b in rw read; do \
	  echo "signoff sim signoff/maprf.toml $$b --corner tt (log: $(DEMO_OUT)/$$b.log)"; \
	  signoff sim signoff/maprf.toml $$b --corner tt --out $(DEMO_OUT)/$$b > $(DEMO_OUT)/$$b.log 2>&1; rc=$$?; \
	  grep -E '^row |not measured' $(DEMO_OUT)/$$b.log; \
	  if [ $$rc -ne 0 ] || grep -q 'not measured' $(DEMO_OUT)/$$b.log; then \
	    echo "make: $$b failed at tt (signoff sim exit $$rc): see $(DEMO_OUT)/$$b.log" >&2; exit 1; \
	  fi; \
	done

# the block decks of tests/cases at the typical corner: pin capacitances for the slice's loads
# (F4), the periphery's stage timing and the registers' clock to output
blocks: rtl
	@command -v signoff >/dev/null 2>&1 || { echo "make: signoff not found (the project's sign-off command)" >&2; exit 1; }
	signoff sim signoff/maprf.toml pincap_core pincap_periph periph ctrl --corner tt

test: rtl
	$(PYTHON) tests/run_tests.py

check:
	bash .ci/run

# `make sweeps` (design review F7, not in CI): read and rw at ss, 1.08 V, 100 C and at ff, 1.32 V,
# -20 C on the column as signoff/maprf.toml gives it (extracted once it names the drawn layout),
# two cores; scripts/sweeps.py writes doc/sweeps.md with the figures, failures and runs that did
# not finish, and says whether the column ran extracted. About 45 minutes.
.PHONY: sweeps
sweeps: rtl layout
	@command -v signoff >/dev/null 2>&1 || { echo "make: signoff not found (the project's sign-off command)" >&2; exit 1; }
	$(PYTHON) scripts/sweeps.py

# --- layout ------------------------------------------------------------------------------------
# `make layout` draws the read column rf_colcore (layout/rf_colcore.py, one klayout.db script) and
# writes build/layout/rf_colcore.gds (generated, never committed). Needs KLayout and the kit.
KLAYOUT ?= klayout
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
.PHONY: layout tools-layout

tools-layout:
	@command -v $(KLAYOUT) >/dev/null 2>&1 || { echo "make: '$(KLAYOUT)' not found: install KLayout (tested with 0.30) or set KLAYOUT=" >&2; exit 1; }
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set (the IHP SG13G2 kit's parent folder)" >&2; exit 1; }
	@test -d "$(KLAYOUT_PATH)/tech" || { echo "make: the kit's KLayout technology is missing: $(KLAYOUT_PATH)/tech" >&2; exit 1; }

layout: build/layout/rf_colcore.gds

build/layout/rf_colcore.gds: layout/rf_colcore.py | tools-layout
	mkdir -p build/layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/rf_colcore.py
	@test -s $@ || { echo "make: layout/rf_colcore.py wrote no $@" >&2; exit 1; }

# --- plots ---------------------------------------------------------------------------------------
# `make plots` draws the datasheet's plots into doc/ (PNGs generated by the scripts; their runs,
# decks and raw files stay under build/work/P). matplotlib and numpy come from PyPI into the venv
# build/venv, made when missing.
#   scripts/plot_access.py      access over the five corners from a signoff report folder's
#                               spec/values.csv (ACCESS_FROM: CI's build/ci/maprf by default); seconds
#   scripts/plot_butterfly.py   the read butterfly at tt and fs_hot: two short rsnm runs; seconds
#   scripts/plot_read_wave.py   the read waveform at tt and ss_cold (doc/read_wave.png): the read
#                               bench through signoff, then ngspice on a copy of its deck for the
#                               waves, the two corners side by side on two cores: about 22 minutes
#                               (ss_cold's two runs, 14 and 7 minutes)
VENV        ?= build/venv
ACCESS_FROM ?= build/ci/maprf
.PHONY: plots
plots: $(VENV)/bin/python rtl layout
	$(VENV)/bin/python scripts/plot_access.py $(ACCESS_FROM)
	$(VENV)/bin/python scripts/plot_butterfly.py tt fs_hot
	$(VENV)/bin/python scripts/plot_read_wave.py tt ss_cold

$(VENV)/bin/python:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install matplotlib numpy

# --- flow ----------------------------------------------------------------------------------------
# `make flow` takes rf_ctrl through the kit's stock OpenROAD flow (flow/run_flow.sh, work folder
# build/flow) and prints its setup and hold slack (worst of slow and fast, 5% derate) and the
# router's violations. Needs OpenROAD-flow-scripts ($FLOW_HOME), openroad and yosys.
.PHONY: flow
flow:
	bash flow/run_flow.sh
