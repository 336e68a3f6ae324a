#!/usr/bin/env bash
# ==============================================================================
# build_cosim.sh   Verilator d_cosim library for sar_ctrl
# ==============================================================================

set -euo pipefail

if (( $# < 4 )); then
    echo "usage: $0 OUTDIR KIT_PRIMITIVES.v KIT_CELLS.v SOURCE.sv..." >&2
    exit 2
fi

outdir=$1
kit_primitives=$2
kit_cells=$3
shift 3

for source in "$kit_primitives" "$kit_cells" "$@"; do
    [[ -f $source ]] || { echo "build_cosim: missing source $source" >&2; exit 1; }
done

for tool in ngspice verilator c++ nm awk; do
    command -v "$tool" > /dev/null || { echo "build_cosim: $tool not found" >&2; exit 1; }
done

# ------------------------------------------------------------------------------
# Scratch folder
# ------------------------------------------------------------------------------

mkdir -p "$outdir"
outdir=$(cd "$outdir" && pwd)
sources=()
for source in "$@"; do
    sources+=("$(cd "$(dirname "$source")" && pwd)/$(basename "$source")")
done

scratch=$(mktemp -d "${TMPDIR:-/tmp}/sar_cosim.XXXXXX")
trap 'rm -rf "$scratch"' EXIT

# Build with Verilator's own flags only. Inherited compiler flags could carry
# -march=native, which gcc 12.2 miscompiles on some hosts.
unset CFLAGS CXXFLAGS CPPFLAGS LDFLAGS OPT OPT_FAST OPT_SLOW OPT_GLOBAL

# ------------------------------------------------------------------------------
# Kit cell models
# ------------------------------------------------------------------------------

# guarded block of each named module or primitive in a kit model file
kit_blocks() {
    awk -v names="$2" '
        BEGIN { split(names, list, " "); for (n in list) wanted[list[n]] = 1 }
        guard == "" && /^`ifndef SKY130_FD_SC_HD__[A-Z0-9_]+_V$/ { guard = $2; text = ""; keep = 0 }
        guard != "" {
            text = text $0 "\n"
            if (($1 == "module" || $1 == "primitive") && ($2 in wanted)) keep = 1
            if ($0 ~ "^`endif +// " guard "$") { if (keep) printf "%s", text; guard = "" }
        }
    ' "$1"
}

# Only the kit cells named in the sources are read, with the primitives they
# use, because the whole kit model takes Verilator about a second to parse.
# Power-pin primitives serve only the USE_POWER_PINS models.
cells=$(grep -ohE '\bsky130_fd_sc_hd__[a-z0-9_]+\b' "${sources[@]}" | sort -u | tr '\n' ' ' || true)
models=$scratch/cells.v
kit_blocks "$kit_cells" "$cells" > "$models"
primitives=$(grep -oE '\bsky130_fd_sc_hd__udp_[A-Za-z0-9_$]+' "$models" | grep -vF '_pp$' | sort -u | tr '\n' ' ' || true)
kit_blocks "$kit_primitives" "$primitives" >> "$models"

for name in $cells $primitives; do
    found=$(grep -cE "^(module|primitive) ${name//$/\\$} \\(" "$models" || true)
    if (( found == 0 )); then
        echo "build_cosim: $name not found in $kit_cells or $kit_primitives" >&2
        exit 1
    fi
done

# ------------------------------------------------------------------------------
# Verilate and link
# ------------------------------------------------------------------------------

# --x-initial-edge turns a reset held low from time zero into a negedge, as an
# event-driven simulator sees it. Without it the flops start at zero, miss the
# reset and run the first conversion one cycle early. The cell models are a
# library (-v), so Verilator's file-name lint skips them, and the sources take
# the kit's time unit.
log=$outdir/sar_cosim.build.log
status=0
(cd "$scratch" && ngspice vlnggen -- -Wall -j 2 --x-initial-edge --timescale 1ns/1ps \
    -DFUNCTIONAL -DUNIT_DELAY= --top-module sar_cosim -v "$models" "${sources[@]}") \
    < /dev/null > "$log" 2>&1 || status=$?

# vlnggen quits with status 0 when Verilator fails, so the library itself is
# the verdict. It is named after the first .v argument, the cell models.
library=$scratch/cells.so
symbols=$( { nm -D --defined-only "$library" || true; } 2> /dev/null)
if (( status != 0 )) || [[ ! -s $library ]] || ! grep -q ' T Cosim_setup$' <<< "$symbols"; then
    tail -n 40 "$log" >&2
    echo "build_cosim: no d_cosim library built (log in $log)" >&2
    exit 1
fi

if grep -q -- '-march=native' "$log"; then
    echo "build_cosim: -march=native reached the compiler (log in $log)" >&2
    exit 1
fi

# ------------------------------------------------------------------------------
# Install
# ------------------------------------------------------------------------------

cp "$library" "$outdir/sar_cosim.so.partial"
mv -f "$outdir/sar_cosim.so.partial" "$outdir/sar_cosim.so"
echo "build_cosim: $outdir/sar_cosim.so"
