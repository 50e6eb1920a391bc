#!/bin/bash
# ----------------------------------------------------------------------
# test_encoder.sh    Icarus reset and Gray code test of the encoder
# ----------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
build="$root/build/tests"
mkdir -p "$build"

iverilog -g2012 -o "$build/encoder_reset.vvp" "$root/rtl/encoder.sv" "$root/tests/encoder_reset.sv"
vvp -n "$build/encoder_reset.vvp" | tee "$build/encoder_reset.log"

# counts must be printed and zero
grep -q "^unknown_outputs = 0$" "$build/encoder_reset.log"
grep -q "^failures = 0$" "$build/encoder_reset.log"
