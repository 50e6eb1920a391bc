* two-level netlist for the stress measurement
.subckt cell c b VSS
XQ1 c b e VSS npn13G2 Nx=1
XQ2 e b VSS VSS npn13G2 Nx=2
XR1 b VSS VSS rppd w=1u l=2u b=0
.ends cell

xa c1 b1 0 cell
xb c2 b2 0 cell
.control
tran 1p 1n
.endc
.end
