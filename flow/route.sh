#!/usr/bin/env bash
# Route a block
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)

# take the library block unless the caller names a study block (wamul/block/flow.py does)
block=${WAMUL_BLOCK:-$root/build/block/lib}
config=${WAMUL_CONFIG:-$root/flow/config.mk}
design=${WAMUL_DESIGN:-wamul_lib_block}
cores=${1:-$(nproc)}
results=$block/flow/results/sky130hd/$design/base

if [ -z "${WAMUL_CELLS:-}" ]; then
    echo "route: WAMUL_CELLS must name the cells to keep (make block sets it)" >&2
    exit 1
fi
export WAMUL_CELLS
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "route: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
    exit 1
fi

# start each run from an empty flow folder
rm -rf "$block/flow"
mkdir -p "$block/flow"
rm -f "$block"/6_final.*

# run the flow, printing one line per stage as it starts
start=$(date +%s)
cd "$block/flow"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" NUM_CORES="$cores" 2>&1 \
        | tee flow.out | grep --line-buffered -E "^Running [a-z_]+\.tcl, stage" | sed -u 's/^/route: /'; then
    tail -n 40 flow.out
    echo "route: the flow failed; its output is $block/flow/flow.out" >&2
    exit 1
fi

# keep the final views beside the flow folder
for kind in odb gds v spef def sdc; do
    cp "$results/6_final.$kind" "$block/"
done
echo "route: routed $design on $cores cores in $(( $(date +%s) - start )) s, views in $block"
