#!/usr/bin/env bash
# ==================================================================================================
# run.sh
# The logic's command bench, in Icarus
# ==================================================================================================
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
# signoff's run folder, else build/logic
WORK=${SIGNOFF_DIR:-$ROOT/build/logic}
mkdir -p "$WORK"
cd "$ROOT"

die() { echo "logic: ERROR $*" >&2; exit 1; }

for t in iverilog vvp make; do
  command -v "$t" >/dev/null 2>&1 || die "$t not found (Icarus Verilog 12 or later, and make)"
done
[ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT is not set (the IHP SG13G2 kit's parent folder)"
CELLS=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
[ -f "$CELLS/sg13g2_stdcell.v" ] && [ -f "$CELLS/sg13g2_udp.v" ] ||
  die "the kit's cell models are missing under $CELLS"

# The netlist must be the synthesis of the rf_ctrl.sv under test, because a planted fault edits it.
make -s build/rtl/rf_ctrl.v >"$WORK/make.log" 2>&1 || { tail -20 "$WORK/make.log" >&2; die "make build/rtl/rf_ctrl.v failed"; }
[ ! build/rtl/rf_ctrl.v -ot rtl/rf_ctrl.sv ] || die "build/rtl/rf_ctrl.v is older than rtl/rf_ctrl.sv"

# compile NAME FILES..., into $WORK/NAME.vvp
compile() {
  local name=$1; shift
  iverilog -g2012 -o "$WORK/$name.vvp" "$@" >"$WORK/$name.compile.log" 2>&1 ||
    { grep -v 'sorry: ifnone' "$WORK/$name.compile.log" | tail -20 >&2; die "compile of $name failed"; }
}
# run NAME LOG [PLUSARGS], log in $WORK/LOG.log
run() {
  local name=$1 log=$2; shift 2
  vvp -n "$WORK/$name.vvp" "$@" >"$WORK/$log.log" 2>&1 || { tail -20 "$WORK/$log.log" >&2; die "run of $log failed"; }
}
# figure LOG KEY, the number after KEY at the start of a line, exactly once
figure() {
  local v
  v=$(awk -v k="$2" '$1 == k && NF == 2 && $2 ~ /^[0-9]+$/ { print $2 }' "$1")
  [ "$(printf '%s\n' "$v" | grep -c .)" = 1 ] || die "no single figure $2 in $1"
  echo "$v"
}

# --- compile --------------------------------------------------------------------------------------
compile logic_tt -I model benches/logic/logic_tb.sv model/maprf.sv rtl/rf_ctrl.sv
# The reset test takes the standby sequencer's model from model/maprf.sv; -s keeps the macro's own
# model, whose register instance has a parameter that the netlist lacks, out of the elaboration.
compile reset_rtl -s reset_tb -I model benches/logic/reset_tb.sv model/maprf.sv rtl/rf_ctrl.sv
# The kit's models draw 'sorry: ifnone' from Icarus for cells this netlist does not use.
compile reset_gates -s reset_tb -I model benches/logic/reset_tb.sv model/maprf.sv build/rtl/rf_ctrl.v \
  "$CELLS/sg13g2_stdcell.v" "$CELLS/sg13g2_udp.v"

# --- bench around the model, corner tt, seeds 1 and 2 ---------------------------------------------
failures=0
reads=0
for seed in 1 2; do
  run logic_tt logic_tt_seed$seed +seed=$seed
  log=$WORK/logic_tt_seed$seed.log
  [ -s "$log" ] || die "no log $log"
  grep -E '^logic_tb: (FAIL|[0-9]+ cycles)' "$log" | head -8 | sed "s/^logic_tb:/logic: seed $seed:/"
  f=$(figure "$log" logic_failures)
  r=$(figure "$log" logic_reads)
  echo "logic: seed $seed: $f failures, $r reads checked"
  failures=$((failures + f))
  reads=$((reads + r))
done

# --- reset test on the RTL and the gates ----------------------------------------------------------
# its wrong output bits count as failures
unknowns=0
for net in rtl gates; do
  run reset_$net reset_$net
  log=$WORK/reset_$net.log
  grep -E '^reset_tb: FAIL' "$log" | sed "s/^reset_tb:/logic: reset $net:/" || true
  u=$(figure "$log" reset_unknowns)
  w=$(figure "$log" reset_wrong)
  s=$(figure "$log" reset_samples)
  echo "logic: reset test on $net: $u unknown and $w wrong output bits in $s samples"
  unknowns=$((unknowns + u))
  failures=$((failures + w))
done

# --- figures --------------------------------------------------------------------------------------
# reset_unknowns: output bits X or Z after reset, RTL and gates summed over their samples
echo "logic: $reads reads checked in all"
echo "failures = $failures"
echo "reset_unknowns = $unknowns"
