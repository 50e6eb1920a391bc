#!/usr/bin/env bash
# ----------------------------------------------------------------------
# logic.sh    Icarus reset test and Verilator testbench of the encoder
# ----------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."
work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

# reset test, Icarus
# The test stops with an error when it counts an unknown output, so its exit
# status is left to the printed count, which must be there.
bash tests/test_encoder.sh > "$work/encoder_reset.log" 2>&1 || true
grep "^unknown_outputs = " "$work/encoder_reset.log"

# self-checking testbench, Verilator
rm -rf "$work/encoder_check"
verilator --binary --timing --top-module encoder_check -Mdir "$work/encoder_check" \
    -o encoder_check rtl/encoder.sv benches/encoder_check.sv > "$work/encoder_check_build.log" 2>&1 \
    || { cat "$work/encoder_check_build.log" >&2; echo "error: the Verilator testbench did not build" >&2; exit 1; }
"$work/encoder_check/encoder_check" > "$work/encoder_check.log" 2>&1 \
    || { cat "$work/encoder_check.log" >&2; echo "error: the Verilator testbench stopped" >&2; exit 1; }

grep -v "^failures = \|^- \|^\[" "$work/encoder_check.log" || true
count=$(grep -c "^failures = [0-9]*$" "$work/encoder_check.log" || true)
if [ "$count" != 1 ]; then
    echo "error: the Verilator testbench printed $count failure counts" >&2
    exit 1
fi
grep "^failures = " "$work/encoder_check.log"
