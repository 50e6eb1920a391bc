* ----------------------------------------------------------------------
* encoder.sp    d_cosim wrapper of the Icarus encoder model
* ----------------------------------------------------------------------

.subckt encoder T0 T1 T2 T3 T4 T5 T6 CLKE CLKO RST_N DE0 DE1 DE2 DO0 DO1 DO2 VDD VSS

* ------------------------------------------------------------ inputs
* Digital nodes carry an l prefix, because SPICE names ignore case and t6
* would be the analog port T6.
* Vectors run MSB first in module port order: T[6:0], CLK_EVEN, CLK_ODD, RST_N.
AIN [T6 T5 T4 T3 T2 T1 T0 CLKE CLKO RST_N] [lt6 lt5 lt4 lt3 lt2 lt1 lt0 lclke lclko lrstn] to_logic
.model to_logic adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=1p fall_delay=1p

* ------------------------------------------------------------ model
ADUT [lt6 lt5 lt4 lt3 lt2 lt1 lt0 lclke lclko lrstn] [lde2 lde1 lde0 ldo2 ldo1 ldo0] encoder_rtl
.model encoder_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/encoder.vvp"] delay=1p

* ------------------------------------------------------------ outputs
AOUT [lde2 lde1 lde0 ldo2 ldo1 ldo0] [DE2 DE1 DE0 DO2 DO1 DO0] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2} t_rise=20p t_fall=20p

.ends encoder
