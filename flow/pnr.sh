#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
: "${FLOW_HOME:?FLOW_HOME is not set}"
for tool in openroad yosys klayout jq; do
  command -v $tool >/dev/null || { echo "pnr: missing tool: $tool" >&2; exit 1; }
done

# numbers with a decimal point, whatever the locale
export LC_ALL=C

# the caller's make options stay out of the flow's
unset MAKEFLAGS MFLAGS

work=$PWD/build/flow
designs="cumlo_search cumlo_keep"
flow() { make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/$1/config.mk WORK_HOME="$work" NUM_CORES=2 "${@:2}"; }
rm -rf "$work"
mkdir -p "$work"

# both designs at once, two threads each
pids=""
for design in $designs; do
  flow $design >"$work/$design.log" 2>&1 &
  pids="$pids $!"
done
status=0
set -- $designs
for pid in $pids; do
  if ! wait $pid; then
    echo "pnr: the flow failed on $1 (build/flow/$1.log):" >&2
    tail -20 "$work/$1.log" >&2
    status=1
  fi
  shift
done
[ $status = 0 ] || exit 1

number='^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'
violations=0
setup=
hold=
derate=
for design in $designs; do
  results=$work/results/ihp-sg13g2/$design/base
  metrics=$work/logs/ihp-sg13g2/$design/base/5_2_route.json

  # routing and antenna violations, as the flow counted them after detailed routing
  count=$(jq '[.detailedroute__route__drc_errors, .detailedroute__antenna__violating__nets]
    | if all(type == "number") then add else empty end' "$metrics") || count=
  [[ $count =~ ^[0-9]+$ ]] || { echo "pnr: $metrics: no violation counts" >&2; exit 1; }
  violations=$((violations + count))

  # slack at each corner, its libraries alone
  for corner in SLOW FAST; do
    libraries=$(flow $design print-${corner}_LIB_FILES | sed -n "s/^${corner}_LIB_FILES: //p")
    [ -n "$libraries" ] || { echo "pnr: $design: no $corner libraries" >&2; exit 1; }
    log=$work/$design.slack.${corner,,}.log
    LIBERTY=$libraries RESULTS=$results openroad -exit -no_init -threads 2 flow/slack.tcl >"$log" 2>&1 \
      || { echo "pnr: $design: timing failed at $corner ($log)" >&2; exit 1; }
    read -r worst_setup worst_hold <<<"$(sed -n 's/^slack //p' "$log")"
    [[ ${worst_setup:-} =~ $number && ${worst_hold:-} =~ $number ]] \
      || { echo "pnr: $design: no slack at $corner ($log)" >&2; exit 1; }
    # an unconstrained design reads 1e30
    awk -v s=$worst_setup -v h=$worst_hold 'BEGIN { exit !(s < 1e6 && h < 1e6) }' \
      || { echo "pnr: $design: nothing timed at $corner" >&2; exit 1; }
    setup=$(awk -v a=$worst_setup -v b="$setup" 'BEGIN { print (b == "" || a < b) ? a : b }')
    hold=$(awk -v a=$worst_hold -v b="$hold" 'BEGIN { print (b == "" || a < b) ? a : b }')
  done

  # the derate in the SDC that the final stage wrote, on cells and nets alike
  sdc=$results/6_final.sdc
  early=$(sed -n 's/^set_timing_derate -early \([0-9.]*\)$/\1/p' "$sdc")
  late=$(sed -n 's/^set_timing_derate -late \([0-9.]*\)$/\1/p' "$sdc")
  [[ $early =~ $number && $late =~ $number ]] || { echo "pnr: $sdc: no early and late derate" >&2; exit 1; }
  derate=$(awk -v e=$early -v l=$late -v d="$derate" \
    'BEGIN { p = 100 * (1 - e); if (100 * (l - 1) < p) p = 100 * (l - 1); if (d != "" && d < p) p = d; printf "%.4g\n", p }')
done

echo "violations = $violations"
printf "setup_slack_ns = %.4f\n" $setup
printf "hold_slack_ns = %.4f\n" $hold
echo "derate_pct = $derate"
