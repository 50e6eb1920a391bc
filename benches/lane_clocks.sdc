# ----------------------------------------------------------------------
# lane_clocks.sdc    the two 1 GHz lane clocks of the encoder
# ----------------------------------------------------------------------

create_clock -name lane_even -period 1.0 [get_ports CLK_EVEN]
create_clock -name lane_odd  -period 1.0 -waveform {0.5 1.0} [get_ports CLK_ODD]
