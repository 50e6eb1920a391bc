# ----------------------------------------------------------------------
# encoder.sdc    lane clocks, raw bit window and outputs of the encoder
# ----------------------------------------------------------------------

# ---------------------------------------------------------------- lane clocks
# CLK_ODD is the complement of CLK_EVEN. In the convert runs below its rising
# edges fell 499.5 to 500.7 ps after those of CLK_EVEN, so the two clocks are
# taken as exactly half a cycle apart.

create_clock -name lane_even -period 1.0 [get_ports CLK_EVEN]
create_clock -name lane_odd  -period 1.0 -waveform {0.5 1.0} [get_ports CLK_ODD]

# ---------------------------------------------------------------- derates

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- raw bits
# Data window of T[6:0] at the encoder's pins: the earliest and the latest
# raw bit transition after the rising edge of each lane clock at its pin,
# over the 64-sample record of the convert bench on transistors (signoff sim
# signoff/hubcat.toml convert --corner CORNER on the netlists of commit
# 296a93a, drawn slice extracted, other blocks schematic). Edges are the
# slowest 20 to 80% transition of the bits. The constraints take the widest
# window and the slowest edge.
#
#   corner   after CLK_EVEN (ns)   after CLK_ODD (ns)   edge (ns)
#   tt       0.2588   0.7933       0.2587   0.7987      0.1006
#   slow     0.2426   0.7895       0.2426   0.7668      0.1003
#   fast     0.2615   0.8210       0.2616   0.8148      0.1157

set raw_bits [get_ports {T[*]}]
set_input_transition 0.116 $raw_bits

set_input_delay -clock lane_even -min 0.2426 $raw_bits
set_input_delay -clock lane_even -max 0.8210 $raw_bits
set_input_delay -clock lane_odd  -min 0.2426 $raw_bits -add_delay
set_input_delay -clock lane_odd  -max 0.8148 $raw_bits -add_delay

# Each lane's window holds for that lane's registers alone. Read against the
# other clock it would describe a capture that never happens.
set_false_path -from [get_clocks lane_odd]  -through $raw_bits -to [get_clocks lane_even]
set_false_path -from [get_clocks lane_even] -through $raw_bits -to [get_clocks lane_odd]

# ---------------------------------------------------------------- reset
# RST_N is asserted at any time and released through a two-flop synchronizer
# in each lane, so the pin has no timing of its own. Recovery and removal at
# the lane registers are timed from the synchronizers.

set_input_transition 0.1 [get_ports RST_N]
set_false_path -from [get_ports RST_N]

# ---------------------------------------------------------------- outputs
# D_EVEN and D_ODD are captured outside on the next rising edge of LANE_CLK,
# which is CLK_EVEN at the pin through 5 ohm of wire. The receiver is taken as
# an sg13g2 flip-flop with 0.2 ns setup and 0.1 ns hold (the slow Liberty's
# sg13g2_dfrbpq_1 with sharp edges, rounded up), so the codes must change
# between 0.1 and 0.8 ns after the LANE_CLK rising edge.

set codes [get_ports {D_EVEN[*] D_ODD[*]}]
set_load 0.01 $codes    ;# wire and receiver pin
set_output_delay -clock lane_even -max  0.2 $codes
set_output_delay -clock lane_even -min -0.1 $codes
