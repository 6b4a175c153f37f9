#!/bin/bash
# msc_logic through the stock ORFS flow into WORK, then timed and measured by OpenSTA: flow/run.sh WORK
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
[ $# -eq 1 ] && [ -n "$1" ] || { echo "usage: flow/run.sh WORK" >&2; exit 2; }
rm -rf "$1/orfs"
mkdir -p "$1"
work=$(cd "$1" && pwd)
orfs=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work/orfs")
results=$work/orfs/results/asap7/msc_logic/base

# synthesis to routing and the final report
if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  exit 1
fi

# one library set per session, as sign-off times one corner at a time
for set in slow:WC_NLDM_LIB_FILES fast:BC_NLDM_LIB_FILES typical:TC_NLDM_LIB_FILES; do
  name=${set%%:*}
  variable=${set#*:}
  libraries=$("${orfs[@]}" -s "print-$variable" | sed -n "s/^$variable: //p")
  if [ -z "$libraries" ]; then
    echo "the flow gives no $variable" >&2
    exit 1
  fi
  if ! MSC_LIBS="$libraries" MSC_RESULTS="$results" MSC_SDC="$root/rtl/msc_logic.sdc" MSC_OUT="$work/sta_$name" \
      openroad -no_init -no_splash -threads 1 -exit "$here/sta.tcl" > "$work/sta_$name.log" 2>&1; then
    tail -n 20 "$work/sta_$name.log" >&2
    exit 1
  fi
done
