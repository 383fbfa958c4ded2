# ==================================================================================================
# Makefile
# Build, benches, tests and plots of maprf
# ==================================================================================================

# --- registers ------------------------------------------------------------------------------------
# build/rtl holds the synthesised registers (generated, never committed): rf_ctrl.sp for ngspice
# (rf_ctrl_ctl and rf_ctrl_data with DW = 1, supplies last) and rf_ctrl.v, DW = 16, for the flow
YOSYS    ?= yosys
PYTHON   ?= python3
KIT      := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY  := $(KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KITSPICE := $(KIT)/spice/sg13g2_stdcell.spice
DW       ?= 16

RTL_SRC  := rtl/rf_ctrl.sv scripts/synth_ctrl.tcl
SYNTH     = TMPDIR=/tmp SYNTH_LIBERTY=$(LIBERTY) $(YOSYS) -q -l $@.log -c scripts/synth_ctrl.tcl

.PHONY: all rtl clean-rtl tools-synth
all: rtl layout
rtl: build/rtl/rf_ctrl.sp build/rtl/rf_ctrl.v

# a clear stop when a tool or the kit is missing, order-only so it forces no rebuild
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

# --- benches, demo, tests and the whole check -----------------------------------------------------
# The generated benches are committed, and make test checks that they are current. make demo fails
# when a run fails, misses a row or measures nothing. make check is what CI runs.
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
	  if [ $$rc -ne 0 ] || grep -qE 'not measured|missed' $(DEMO_OUT)/$$b.log; then \
	    echo "make: $$b failed at tt (signoff sim exit $$rc): see $(DEMO_OUT)/$$b.log" >&2; exit 1; \
	  fi; \
	done

# block decks at tt: pin capacitances, periphery timing, registers' clock to output
blocks: rtl
	@command -v signoff >/dev/null 2>&1 || { echo "make: signoff not found (the project's sign-off command)" >&2; exit 1; }
	signoff sim signoff/maprf.toml pincap_core pincap_periph periph ctrl --corner tt

test: rtl
	$(PYTHON) tests/run_tests.py

check:
	bash .ci/run

# read and rw at ss, 1.08 V, 100 C and ff, 1.32 V, -20 C, into doc/sweeps.md, about 45 minutes on
# two cores, not in CI
.PHONY: sweeps
sweeps: rtl layout
	@command -v signoff >/dev/null 2>&1 || { echo "make: signoff not found (the project's sign-off command)" >&2; exit 1; }
	$(PYTHON) scripts/sweeps.py

# --- layout ---------------------------------------------------------------------------------------
# the read column rf_colcore, build/layout/rf_colcore.gds (generated, never committed)
KLAYOUT ?= klayout
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
.PHONY: layout tools-layout

tools-layout:
	@command -v $(KLAYOUT) >/dev/null 2>&1 || { echo "make: '$(KLAYOUT)' not found: install KLayout (tested with 0.30) or set KLAYOUT=" >&2; exit 1; }
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set (the IHP SG13G2 kit's parent folder)" >&2; exit 1; }
	@test -d "$(KLAYOUT_PATH)/tech" || { echo "make: the kit's KLayout technology is missing: $(KLAYOUT_PATH)/tech" >&2; exit 1; }

layout: build/layout/rf_colcore.gds

build/layout/rf_colcore.gds: layout/rf_colcore.py layout/draw.py | tools-layout
	mkdir -p build/layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/rf_colcore.py
	@test -s $@ || { echo "make: layout/rf_colcore.py wrote no $@" >&2; exit 1; }

# --- plots ----------------------------------------------------------------------------------------
# The datasheet's PNGs in doc/, their runs under build/work/P. The read waveform takes about 22
# minutes on two cores, the others seconds. ACCESS_FROM is the signoff report folder to plot.
VENV        ?= build/venv
ACCESS_FROM ?= build/ci/maprf
.PHONY: plots
plots: $(VENV)/bin/python rtl layout
	$(VENV)/bin/python scripts/plot_access.py $(ACCESS_FROM)
	$(VENV)/bin/python scripts/plot_butterfly.py tt fs_hot
	$(VENV)/bin/python scripts/plot_read_wave.py tt ss_cold
	$(VENV)/bin/python scripts/plot_standby.py tt

$(VENV)/bin/python:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install matplotlib numpy

# --- flow -----------------------------------------------------------------------------------------
# rf_ctrl through the stock OpenROAD flow in build/flow, printing slacks and routing violations
.PHONY: flow
flow:
	bash flow/run_flow.sh
