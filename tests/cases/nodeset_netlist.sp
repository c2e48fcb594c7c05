* nodeset test circuit
.subckt leaf p q gnd
xr p inner gnd rppd w=1u l=2u b=0
xc inner q cap_cmim w=5u l=5u
.ends leaf
.subckt detector in out gnd
xq1 out in gnd gnd npn13G2 Nx=1
xq2 out in gnd gnd npn13G2
+ Nx=2
xq8 out in gnd gnd npn13G2 Nx=8
.ends detector
.subckt top a b gnd
x1 a mid gnd leaf
xdet mid b gnd detector
xq b mid gnd gnd npn13G2 Nx=1
.ends top
xdut in out 0 top
vin in 0 dc 1
.control
op
.endc
.end
