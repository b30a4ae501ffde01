#!/usr/bin/env bash
# Decoder through the stock OpenROAD flow, then its route and slack figures
set -euo pipefail

usage="usage: flow/run.sh [FOLDER]   (default \$SIGNOFF_DIR)"
fail() { echo "flow: $*" >&2; exit 1; }

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd -P)
root=$(dirname "$flow_dir")

[ $# -le 1 ] || fail "$usage"
out=${1:-${SIGNOFF_DIR:-}}
[ -n "$out" ] || fail "no output folder given and SIGNOFF_DIR is unset; $usage"

# tools
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is unset"
[ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS Makefile in $FLOW_HOME"
for tool in make yosys openroad python3; do
  command -v "$tool" >/dev/null || fail "$tool is not installed"
done

# The flow writes thousands of files, so we keep it out of the sources.
out=$(realpath -m "$out")
case "$out/" in
  "$root/build/"*) ;;
  "$root/"*) fail "$out is inside the sources; give a folder under build/ or outside" ;;
esac
mkdir -p "$out"

platform=ihp-sg13g2
design=soaquad_decoder
results=$out/results/$platform/$design/base
logs=$out/logs/$platform/$design/base

# fresh run of this design only
for kind in logs objects reports results; do
  rm -rf "${out:?}/$kind/$platform/$design"
done
rm -f "$out"/slack_*.rpt "$out/flow.log"

# One core is enough for about 100 cells, and leaves the rest to the benches that
# signoff runs beside the flow.
if ! make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$out" NUM_CORES=1 \
    finish >"$out/flow.log" 2>&1; then
  tail -n 30 "$out/flow.log" >&2
  fail "the flow stopped; its log is $out/flow.log"
fi

for file in 6_final.odb 6_final.spef; do
  [ -s "$results/$file" ] || fail "the flow left no $results/$file"
done

# each corner in a session of its own, as sign-off times them
for corner in slow fast; do
  case $corner in
    slow) lib=$FLOW_HOME/platforms/$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$FLOW_HOME/platforms/$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  if ! CORNER=$corner LIBERTY=$lib ODB=$results/6_final.odb SPEF=$results/6_final.spef \
      SDC=$flow_dir/soaquad_decoder.sdc REPORT=$out/slack_$corner.rpt \
      openroad -no_splash -no_init -exit "$flow_dir/slack.tcl" \
      >"$out/slack_$corner.log" 2>&1; then
    tail -n 20 "$out/slack_$corner.log" >&2
    fail "timing at the $corner corner failed; its log is $out/slack_$corner.log"
  fi
done

python3 "$flow_dir/figures.py" \
  --route "$logs/5_2_route.json" \
  --slack "$out/slack_slow.rpt" "$out/slack_fast.rpt"
