#!/bin/sh
# Runs the stock flow into WORK (absolute or relative) with CORES threads.
set -eu
work=$(realpath -m "$1")
cores=$2
here=$(dirname "$(realpath "$0")")
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES="$cores" \
    > "$work/flow.log" 2>&1; then
  tail -40 "$work/flow.log"
  echo "flow failed, log in $work/flow.log" >&2
  exit 1
fi
