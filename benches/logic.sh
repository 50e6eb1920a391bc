#!/usr/bin/env bash
# ----------------------------------------------------------------------
# logic.sh    Icarus reset test of the encoder
# ----------------------------------------------------------------------
set -euo pipefail
bash tests/test_encoder.sh > "$SIGNOFF_DIR/encoder_reset.log" 2>&1 || true
grep "^unknown_outputs = " "$SIGNOFF_DIR/encoder_reset.log"
