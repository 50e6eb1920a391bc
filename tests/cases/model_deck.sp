HUBCAT model deck test case
* ----------------------------------------------------------------------
* model_deck.sp    deck for the model bench's deck generator
* ----------------------------------------------------------------------

.include ../../spice/term.sp
.include ../../spice/encoder.sp

.param vdd=3.3 vdd_logic=1.2
.param fin=1e9

vsrc in 0 sin(0 0.1 {fin})
xterm in 0 vcc 0 term

.control
tran 1p 1n
.endc

.end
