#!/bin/bash
# scrib_seq through the kit's OpenROAD flow; prints the flow's violations and slack
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-${SIGNOFF_DIR:-$root/build/flow}}")
mkdir -p "$work"
rm -rf "$work"/logs "$work"/objects "$work"/reports "$work"/results

make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" SCRIB_ROOT="$root" WORK_HOME="$work" NUM_CORES=2 \
  > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log"; echo "error: the flow failed, see $work/flow.log"; exit 1; }

python3 "$root/flow/figures.py" "$work"
