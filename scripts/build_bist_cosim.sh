#!/bin/sh
# Build the self-test image for d_cosim
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
image=build/bist/bist_cosim.vvp
cd "$root"

# Check the tools
command -v iverilog >/dev/null || { echo "build_bist_cosim: iverilog is not on PATH" >&2; exit 1; }

# Compile with the wrapper as the only root, because ivlng drives the first top-level module
echo "build_bist_cosim: compiling $image"
mkdir -p build/bist
iverilog -g2012 -Wall -s rhovell_bist_cosim -o "$image" \
  rtl/rhovell_bist.sv tb/rhovell_bist_cosim.sv

echo "build_bist_cosim: wrote $image"
