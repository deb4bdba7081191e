#!/usr/bin/env bash
set -u -o pipefail

work="${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}"
mkdir -p "$work"

abort() {
  echo "logic bench: $*" >&2
  exit 1
}

# compile and run one bench, leaving its log in the run folder
run_bench() {
  local bench="$1"
  iverilog -g2012 -o "$work/$bench.vvp" "benches/logic/$bench.sv" rtl/taper_slope_ctrl.sv \
    > "$work/$bench.compile.log" 2>&1 || { cat "$work/$bench.compile.log" >&2; abort "$bench does not compile"; }
  vvp -N "$work/$bench.vvp" > "$work/$bench.log" 2>&1 || { tail -n 20 "$work/$bench.log" >&2; abort "$bench did not finish"; }
}

# the one summary line of a log, or nothing
figure() {
  local name="$1" log="$2" lines
  lines=$(grep -E "^$name = [0-9]+$" "$log")
  [ "$(printf '%s\n' "$lines" | grep -c .)" -eq 1 ] || return 1
  printf '%s\n' "${lines##* = }"
}

run_bench taper_slope_ctrl_tb
run_bench reset_tb

failures=$(figure failures "$work/taper_slope_ctrl_tb.log") || abort "no single failures line in taper_slope_ctrl_tb.log"
listed=$(grep -c '^failure:' "$work/taper_slope_ctrl_tb.log")
[ "$listed" -eq "$failures" ] || abort "$listed failure lines against a count of $failures"
grep '^failure:' "$work/taper_slope_ctrl_tb.log" >&2

unknown=$(figure unknown_outputs "$work/reset_tb.log") || abort "no single unknown_outputs line in reset_tb.log"
grep '^unknown:' "$work/reset_tb.log" >&2

echo "failures = $failures"
echo "unknown_outputs = $unknown"
