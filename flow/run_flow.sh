#!/usr/bin/env bash
# ==================================================================================================
# run_flow.sh
# rf_ctrl through the stock flow, timed at two corners
# ==================================================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cores=2
start=$(date +%s)
fail() { echo "run_flow: $*" >&2; exit 1; }

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME is not the flow folder of OpenROAD-flow-scripts"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
lib_dir=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
slow_lib=$lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib
fast_lib=$lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib
for f in "$slow_lib" "$fast_lib"; do [ -f "$f" ] || fail "missing Liberty $f"; done
command -v openroad >/dev/null || fail "openroad not found"

# --- work folder ----------------------------------------------------------------------------------
# under signoff's run folder, else build/flow, always a fresh run
if [ -n "${SIGNOFF_DIR:-}" ]; then work=$SIGNOFF_DIR/flow; else work=$root/build/flow; fi
rm -rf "$work"
mkdir -p "$work"
variant=maprf
res=$work/results/ihp-sg13g2/rf_ctrl/$variant
logs=$work/logs/ihp-sg13g2/rf_ctrl/$variant

# --- netlist and flow -----------------------------------------------------------------------------
# the project's synthesis, the registers the slice holds
make -C "$root" --no-print-directory build/rtl/rf_ctrl.v >"$work/synth.log" 2>&1 \
    || { tail -n 20 "$work/synth.log" >&2; fail "synthesis failed (see $work/synth.log)"; }

echo "info: stock flow in $work (log: $work/make.log)"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        FLOW_VARIANT=$variant NUM_CORES=$cores finish >"$work/make.log" 2>&1; then
    tail -n 20 "$work/make.log" >&2
    fail "the flow failed (see $work/make.log)"
fi
for f in 6_final.odb 6_final.spef; do [ -s "$res/$f" ] || fail "the flow wrote no $f"; done

# --- timing ---------------------------------------------------------------------------------------
# Both corners read the flow's one OpenRCX SPEF, because the platform has one set of extraction
# rules.
for corner in slow fast; do
    lib=$slow_lib; [ $corner = fast ] && lib=$fast_lib
    RF_TAG=$corner RF_LIB=$lib RF_ODB=$res/6_final.odb RF_SPEF=$res/6_final.spef \
        RF_SDC=$root/flow/constraint.sdc \
        openroad -no_init -threads $cores -exit "$root/flow/sta.tcl" >"$work/sta_$corner.log" 2>&1 \
        || { tail -n 20 "$work/sta_$corner.log" >&2; fail "timing at $corner failed (see $work/sta_$corner.log)"; }
    grep -q '^\[ERROR' "$work/sta_$corner.log" && fail "timing at $corner reported an error ($work/sta_$corner.log)"
done

# fig CORNER NAME, from sta.tcl's "sta CORNER NAME = VALUE"
fig() {
    local v
    v=$(sed -n "s/^sta $1 $2 = \([-+0-9.eE]*\)\$/\1/p" "$work/sta_$1.log" | tail -n 1)
    [ -n "$v" ] || fail "no $2 at $1 in $work/sta_$1.log"
    echo "$v"
}

# --- checks ---------------------------------------------------------------------------------------
# any unconstrained port or register pin fails the run
unconstrained=0
for corner in slow fast; do
    n=$(fig $corner unconstrained)
    if [ "$n" != 0 ]; then
        grep '^unconstrained:' "$work/sta_$corner.log" | sed "s/^/$corner: /" >&2
        unconstrained=1
    fi
done
[ $unconstrained = 0 ] || fail "unconstrained inputs, outputs or register pins (listed above)"

# design rules after routing, all three checks run and no violator
for corner in slow fast; do
    [ "$(fig $corner drv_checks_ran)" = 3 ] || fail "report_check_types did not report max slew, capacitance and fanout at $corner"
    if [ "$(fig $corner drv_violations)" != 0 ]; then
        sed -n '/^design-rule violators/,/^worst setup path/p' "$work/sta_$corner.log" >&2
        fail "$(fig $corner drv_violations) design-rule violations at $corner (max slew, capacitance, fanout)"
    fi
done

# --- information ----------------------------------------------------------------------------------
s_slow=$(fig slow setup_slack_ns); s_fast=$(fig fast setup_slack_ns)
h_slow=$(fig slow hold_slack_ns); h_fast=$(fig fast hold_slack_ns)
for c in slow fast; do
    echo "info: $c corner: setup slack $(fig $c setup_slack_ns) ns, hold slack $(fig $c hold_slack_ns) ns"
    sed -n "s/^sta $c worst \(setup\|hold\) path: /info: $c worst \1 path: /p" "$work/sta_$c.log"
done
for c in slow fast; do
    echo "info: $c corner: clock latency CLK pin to the $(fig $c clock_registers) registers $(fig $c clock_latency_min_ns) to $(fig $c clock_latency_max_ns) ns; design-rule violations $(fig $c drv_violations)"
done
echo "info: the CLK pin drives $(sed -n 's/^sta slow clock pin drives = //p' "$work/sta_slow.log")"
echo "info: each output at the slow corner, from the CLK pin (budget 0.65 ns), and its path's cells:"
sed -n 's/^sta slow out \([^ ]*\) = /info:   \1 /p' "$work/sta_slow.log"
sed -n 's/^sta slow what-if = /info: what-if at slow: /p' "$work/sta_slow.log"

# --- routing --------------------------------------------------------------------------------------
# the detailed router's violation count, checked against its report
drc=$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9]*\).*/\1/p' "$logs/5_2_route.json" | tail -n 1)
[ -n "$drc" ] || fail "no violation count in $logs/5_2_route.json"
rpt=$work/reports/ihp-sg13g2/rf_ctrl/$variant/5_route_drc.rpt
[ -f "$rpt" ] || fail "no detailed routing report $rpt"
in_rpt=$(grep -c 'violation type' "$rpt" || true)
[ "$in_rpt" = "$drc" ] || fail "the router's count ($drc) and its report ($in_rpt) disagree"

# --- what the flow built --------------------------------------------------------------------------
# registers must be the synthesised netlist's, instance and cell
python3 - "$logs/6_report.json" "$res/6_final.v" "$root/build/rtl/rf_ctrl.v" <<'EOF'
import json, re, sys
regs = lambda f: dict((i, c) for c, i in re.findall(r"^\s*(sg13g2_\w*df\w+)\s+(\S+)\s*\(", open(f).read(), re.M))
placed, synth = regs(sys.argv[2]), regs(sys.argv[3])
if placed != synth or not synth:
    diff = sorted(set(placed.items()) ^ set(synth.items()))
    sys.exit(f"run_flow: the routed registers differ from build/rtl/rf_ctrl.v: {diff}")
m = json.load(open(sys.argv[1]))
die = m.get("finish__design__die__area"); core = m.get("finish__design__core__area")
cells = {}
for c in re.findall(r"^\s*(sg13g2_\w+)\s", open(sys.argv[2]).read(), re.M):
    cells[c] = cells.get(c, 0) + 1
print(f"info: die {die} um2, core {core} um2, std-cell area {m.get('finish__design__instance__area__stdcell')} um2")
print(f"info: registers as synthesised: {len(synth)} (" + ", ".join(f"{n} {c}" for c, n in sorted(
    {c: list(synth.values()).count(c) for c in set(synth.values())}.items())) + ")")
print("info: cells (no fill): " + ", ".join(f"{n} {c}" for c, n in sorted(cells.items())) + f"; {sum(cells.values())} in all")
EOF
echo "info: run time $(( $(date +%s) - start )) s"

# --- figures --------------------------------------------------------------------------------------
# worst of the slow and the fast corner
worst() { awk -v a="$1" -v b="$2" 'BEGIN { printf "%.4f\n", (a < b) ? a : b }'; }
echo "setup_slack_ns = $(worst "$s_slow" "$s_fast")"
echo "hold_slack_ns = $(worst "$h_slow" "$h_fast")"
echo "route_violations = $drc"
