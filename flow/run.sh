#!/usr/bin/env bash
# tx_logic through the stock ORFS flow
set -euo pipefail

project=$(cd "$(dirname "$0")/.." && pwd)
work=$project/build/flow

for variable in FLOW_HOME PDK_ROOT; do
  if [ -z "${!variable:-}" ]; then
    echo "flow: $variable is not set" >&2
    exit 1
  fi
done

# Run the tools on jemalloc where it is installed
# Pin access in global and detailed routing spends most of its time in malloc
# and free, and takes a half to two thirds of the time on jemalloc. The allocator
# changes no result.
jemalloc=/lib/x86_64-linux-gnu/libjemalloc.so.2
if [ -r "$jemalloc" ]; then
  echo "flow: running on $jemalloc"
  export LD_PRELOAD="$jemalloc${LD_PRELOAD:+:$LD_PRELOAD}"
fi

# Run make from the work folder, so nothing lands in the flow's own tree.
mkdir -p "$work"
cd "$work"
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$project/flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=base)

# Run one target alone, e.g. gui_final
if [ $# -gt 0 ]; then
  exec "${flow[@]}" "$@"
fi

# Start clean, so no report of an earlier run survives
echo "flow: cleaning $work"
"${flow[@]}" clean_all > /dev/null

echo "flow: synthesis to final report in $work"
"${flow[@]}" finish
echo "flow: done"
