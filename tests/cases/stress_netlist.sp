* two-level netlist for the stress and forward-Vbc measurements
.subckt cell c b VBS VSS
XQ1 c b e VSS npn13G2 Nx=1
XQ2 e b VSS VSS npn13G2 Nx=2
XQ3 c VBS s VSS npn13G2 Nx=1
XR1 b VSS VSS rppd w=1u l=2u b=0
.ends cell

.subckt bias VBS VSS
XQ1 VBS b1 VSS VSS npn13G2 Nx=1
.ends bias

xa c1 b1 vbs 0 cell
xb c2 b2 vbs 0 cell
xbias vbs 0 bias
.control
tran 1p 1n
.endc
.end
