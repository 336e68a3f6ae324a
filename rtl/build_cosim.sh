#!/usr/bin/env bash
# ==============================================================================
# build_cosim.sh   Verilator d_cosim library for sar_ctrl
# ==============================================================================

set -euo pipefail

if (( $# < 2 )); then
    echo "usage: $0 OUTDIR SOURCE.sv..." >&2
    exit 2
fi

outdir=$1
shift

for source in "$@"; do
    [[ -f $source ]] || { echo "build_cosim: missing source $source" >&2; exit 1; }
done

for tool in ngspice verilator c++ nm; do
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
# Verilate and link
# ------------------------------------------------------------------------------

# --x-initial-edge turns a reset held low from time zero into a negedge, as an
# event-driven simulator sees it. Without it the flops start at zero, miss the
# reset and run the first conversion one cycle early.
log=$outdir/sar_cosim.build.log
status=0
(cd "$scratch" && ngspice vlnggen -- -Wall -j 2 --x-initial-edge --top-module sar_cosim "${sources[@]}") \
    < /dev/null > "$log" 2>&1 || status=$?

# vlnggen quits with status 0 when Verilator fails, so the library itself is
# the verdict. It is named after the first .v argument, and given only .sv
# sources it is written as a bare ".so".
library=$scratch/.so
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
