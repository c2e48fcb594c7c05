* two levels of HBTs, with ports, internal nets and continuation lines
.subckt pair in out vcc gnd
xq1 vcc in tail gnd npn13G2 Nx=4 ; follower
xq2 out
+ bias tail gnd npn13G2 Nx=2
xr1 tail gnd gnd rppd w=1u l=2u
.ends pair

.subckt top rf out vcc gnd
xa rf mid vcc gnd pair
xb mid out vcc gnd pair
xq9 vcc vcc out gnd npn13G2 Nx=1
.ends top
