#!/usr/bin/env bash
# The logic command bench: the loop controller closing the loop around the channel's real-number
# model (rtl/tb_sirdop_logic.sv), three units in turn (UNIT 0: the product, N_ENS = 64; UNITs 1 and
# 2: the rules with N_ENS = 4). Compiles with Icarus into the run folder ($SIGNOFF_DIR, else
# build/logic), runs each unit and prints the summed figures (signoff reads them as logic.failures,
# logic.checks and logic.reset_unknowns):
#   failures = N
#   checks = N
#   reset_unknowns = N
# A design that fails checks still exits 0 (its failures fail the rows); the bench exits non-zero
# only when it cannot run: a missing file or tool, a compile error, a unit that stops without its
# summary, or a time-out (the bench's own clock-count limit, or LOGIC_UNIT_SECONDS of wall time).
set -e -o pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
RUN=${SIGNOFF_DIR:-$ROOT/build/logic}
UNIT_SECONDS=${LOGIC_UNIT_SECONDS:-600}
SRC=("$ROOT/rtl/tb_sirdop_logic.sv" "$ROOT/model/sirdop_rnm.sv" "$ROOT/rtl/sirdop_ctrl.sv")

fail() { echo "logic: $*" >&2; exit 2; }

mkdir -p "$RUN"
for f in "${SRC[@]}"; do [ -f "$f" ] || fail "missing source $f"; done
command -v iverilog > /dev/null || fail "iverilog not found"
command -v vvp > /dev/null || fail "vvp not found"

total_fail=0; total_checks=0; total_unknown=0
for unit in 0 1 2; do
  vvp_file="$RUN/tb_sirdop_logic_u$unit.vvp"
  log="$RUN/logic_u$unit.log"
  # Icarus's "sorry" notes on constant selects in always_comb are not errors
  if ! iverilog -g2012 -P tb_sirdop_logic.UNIT=$unit -s tb_sirdop_logic -o "$vvp_file" "${SRC[@]}" \
      > "$RUN/compile_u$unit.log" 2>&1; then
    cat "$RUN/compile_u$unit.log" >&2
    fail "unit $unit does not compile"
  fi
  rc=0
  timeout "$UNIT_SECONDS" vvp -N "$vvp_file" > "$log" 2>&1 || rc=$?
  if [ "$rc" -ne 0 ]; then
    tail -n 5 "$log" >&2
    [ "$rc" -eq 124 ] && fail "unit $unit timed out after $UNIT_SECONDS s"
    fail "unit $unit stopped (exit $rc)"
  fi
  # the unit's own lines, prefixed, for the run log
  grep -E '^(case|FAIL|UNKNOWN|logic unit)' "$log" | sed "s/^/u$unit: /" || true
  vals=()
  for name in checks failures reset_unknowns; do
    v=$(sed -n -E "s/^$name = ([0-9]+)$/\1/p" "$log")
    [ "$(printf '%s\n' "$v" | grep -c .)" -eq 1 ] || fail "unit $unit: no single summary line '$name = N' in $log"
    vals+=("$v")
  done
  [ "${vals[0]}" -gt 0 ] || fail "unit $unit made no checks"
  total_checks=$((total_checks + vals[0]))
  total_fail=$((total_fail + vals[1]))
  total_unknown=$((total_unknown + vals[2]))
done

echo "failures = $total_fail"
echo "checks = $total_checks"
echo "reset_unknowns = $total_unknown"
