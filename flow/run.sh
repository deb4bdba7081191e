#!/usr/bin/env bash
set -euo pipefail

if [[ -z "${SIGNOFF_DIR:-}" || -z "${FLOW_HOME:-}" || -z "${PDK_ROOT:-}" ]]; then
  echo "SIGNOFF_DIR, FLOW_HOME and PDK_ROOT must be set" >&2
  exit 1
fi

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$SIGNOFF_DIR/orfs
results=$work/results/sky130hd/taper_slope/base
reports=$work/reports/sky130hd/taper_slope/base
logs=$work/logs/sky130hd/taper_slope/base
libraries=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
threads=2

fail() {
  echo "flow: $*" >&2
  exit 1
}

# abc can hang under a long TMPDIR
export TMPDIR=/tmp

# stock flow
rm -rf "$work"
mkdir -p "$work"
start=$SECONDS
if ! (cd "$work" && timeout 1200 make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=$threads) \
    > "$SIGNOFF_DIR/flow.log" 2>&1; then
  fail "the flow failed or timed out, see $SIGNOFF_DIR/flow.log"
fi
echo "flow: finished in $((SECONDS - start)) s" >&2
[[ -s $results/6_final.odb && -s $results/6_final.gds ]] || fail "the flow left no final database or GDS"

# detailed-route violations
# The router writes an empty report when it ends clean, so its own closing count must agree.
[[ -f $reports/5_route_drc.rpt ]] || fail "5_route_drc.rpt is missing"
[[ -f $logs/5_2_route.log ]] || fail "5_2_route.log is missing"
drc=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)
logged=$(sed -nE 's/.*DRT-0199\] +Number of violations = ([0-9]+).*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[[ $logged =~ ^[0-9]+$ ]] || fail "no closing violation count in 5_2_route.log"
[[ $drc -eq $logged ]] || fail "5_route_drc.rpt lists $drc violations but the router logged $logged"

# timing, one corner a session
declare -A liberty=([slow]=sky130_fd_sc_hd__ss_100C_1v60.lib [fast]=sky130_fd_sc_hd__ff_n40C_1v95.lib)
for corner in slow fast; do
  output=$SIGNOFF_DIR/slack_$corner.txt
  rules=$SIGNOFF_DIR/rules_$corner.rpt
  rm -f "$output" "$rules"
  if ! SLACK_CORNER=$corner SLACK_LIBERTY=$libraries/${liberty[$corner]} SLACK_RESULTS=$results \
      SLACK_SDC=$root/flow/constraint.sdc SLACK_OUTPUT=$output SLACK_RULES=$rules \
      timeout 600 openroad -no_init -no_splash -threads $threads -exit "$root/flow/slack.tcl" \
      > "$SIGNOFF_DIR/slack_$corner.log" 2>&1; then
    fail "timing at $corner failed or timed out, see $SIGNOFF_DIR/slack_$corner.log"
  fi
  [[ -s $output ]] || fail "timing at $corner wrote no result"
  [[ -f $rules ]] || fail "timing at $corner wrote no design-rule report"
done

number='^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'
value() {
  local found
  found=$(awk -v key="$2" '$1 == key { print $2 }' "$SIGNOFF_DIR/slack_$1.txt")
  [[ $found =~ $number ]] || fail "no $2 figure for $1"
  echo "$found"
}

setup_slow=$(value slow setup)
setup_fast=$(value fast setup)
hold_slow=$(value slow hold)
hold_fast=$(value fast hold)
antennas=$(value slow antennas)
[[ $antennas =~ ^[0-9]+$ ]] || fail "antenna count '$antennas' is not a count"

# max slew, capacitance and fanout violators, read from OpenROAD's own report at each corner
# The report lists violators only, so it is empty when all are met, and the tool's own tallies must agree.
violators() {
  awk -v corner="$1" '
    /^max slew$/ { rule = "slew"; next }
    /^max capacitance$/ { rule = "capacitance"; next }
    /^max fanout$/ { rule = "fanout"; next }
    /^[[:space:]]*$/ || /^-+$/ || /^Pin[[:space:]]+Limit[[:space:]]/ { next }
    rule != "" && /\(VIOLATED\)$/ { count[rule]++; next }
    { printf "flow: unparsed line in rules_%s.rpt: %s\n", corner, $0 > "/dev/stderr"; broken = 1; exit }
    END {
      if (broken) exit 1
      printf "slew %d\ncapacitance %d\nfanout %d\n", count["slew"], count["capacitance"], count["fanout"]
    }' "$SIGNOFF_DIR/rules_$1.rpt"
}
rule_total=0
for corner in slow fast; do
  counts=$(violators $corner) || fail "the design-rule report at $corner could not be read"
  for rule in slew capacitance fanout; do
    listed=$(awk -v key=$rule '$1 == key { print $2 }' <<< "$counts")
    tallied=$(value $corner ${rule}_violators)
    [[ $listed =~ ^[0-9]+$ && $tallied =~ ^[0-9]+$ ]] || fail "no $rule violator count at $corner"
    [[ $listed -eq $tallied ]] || fail "rules_$corner.rpt lists $listed max $rule violators but OpenROAD counted $tallied"
    echo "flow: $corner corner, $listed max $rule violators" >&2
    rule_total=$((rule_total + listed))
  done
done

printf 'flow: slow corner, setup %.3f ns, hold %.3f ns\n' "$setup_slow" "$hold_slow" >&2
printf 'flow: fast corner, setup %.3f ns, hold %.3f ns\n' "$setup_fast" "$hold_fast" >&2
echo "flow: $drc routing and $antennas antenna violations" >&2

echo "violations = $((drc + antennas + rule_total))"
# Round the worst slack down, so that a slightly negative one never prints as zero.
worst() {
  awk -v name="$1" -v a="$2" -v b="$3" 'BEGIN {
    x = (a + 0 < b + 0 ? a : b) * 1000
    v = int(x)
    if (v > x) v -= 1
    printf "%s = %.3f\n", name, v / 1000
  }'
}
worst setup_slack_ns "$setup_slow" "$setup_fast"
worst hold_slack_ns "$hold_slow" "$hold_fast"
