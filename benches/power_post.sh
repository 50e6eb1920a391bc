#!/usr/bin/env bash
# ----------------------------------------------------------------------
# power_post.sh    encoder power from OpenSTA, and the total
# ----------------------------------------------------------------------
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work="$SIGNOFF_DIR/logic"
mkdir -p "$work"

# Liberty of the corner
case "$SIGNOFF_CORNER" in
  slow) corner=slow_1p08V_125C ;;
  fast) corner=fast_1p32V_m40C ;;
  *)    corner=typ_1p20V_25C ;;
esac
liberty="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_$corner.lib"
test -f "$liberty"

# synthesis
cat > "$work/synth.ys" <<YOSYS
read_slang $root/rtl/encoder.sv
synth -top encoder
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean
write_verilog -noattr $work/encoder.v
YOSYS
TMPDIR=/tmp yosys -q -l "$work/yosys.log" "$work/synth.ys" >/dev/null

# power at the lane rate, every input toggling at half the lane clock
cat > "$work/power.tcl" <<STA
read_liberty $liberty
read_verilog $work/encoder.v
link_design encoder
source $root/benches/lane_clocks.sdc
set_power_activity -input -activity 0.5
report_power
STA
sta -no_init -exit "$work/power.tcl" > "$work/sta.log" 2>&1
logic=$(awk '/^Total/ {print $5 * 1000; exit}' "$work/sta.log")
analog=$(sed -n 's/^analog_mw = \(\S*\).*/\1/p' "$SIGNOFF_DIR/run.log" | tail -n 1)
if [ -z "$logic" ] || [ -z "$analog" ]; then
  echo "Error: power: a figure is missing (logic '$logic', analog '$analog')"
  exit 1
fi
echo "logic_mw = $logic"
echo "total_mw = $(awk -v a="$analog" -v l="$logic" 'BEGIN {print a + l}')"
