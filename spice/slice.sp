* ----------------------------------------------------------------------
* slice.sp    comparator slice: level-2 follower, preamp and latch
* ----------------------------------------------------------------------

.include tree_l2.sp
.include preamp.sp
.include latch.sp

.subckt slice INP INN REFP REFN CKP CKN OUTP OUTN VBQ VBS VCC VSS
xl2  INP INN l2p l2n VBQ VCC VSS tree_l2
xpre l2p l2n REFP REFN prep pren prep pren servo servo VBQ VCC VSS preamp
xlat prep pren CKP CKN OUTP OUTN VBS VCC VSS latch
.ends slice
