.subckt canceller inp inn xp xn v_ce vb_tail gnd

* INPUT COUPLING
xcp inp bp cap_cmim w=58u l=58u                         ; same coupling as the main pair
xcn inn bn cap_cmim w=58u l=58u
xrbp v_ce bp gnd rppd w=1u l=7.4u b=0
xrbn v_ce bn gnd rppd w=1u l=7.4u b=0

* CROSSED CE PAIR
* Same geometry as the main pair, so gm per ampere and the base-collector feedthrough cancel.
* The pair driven from inp lands on xn, opposite to the main pair.
xq1a xn bp ec gnd npn13G2 Nx=8
xq1b xn bp ec gnd npn13G2 Nx=8
xq1c xn bp ec gnd npn13G2 Nx=8
xq1d xn bp ec gnd npn13G2 Nx=8
xq2a xp bn ec gnd npn13G2 Nx=8
xq2b xp bn ec gnd npn13G2 Nx=8
xq2c xp bn ec gnd npn13G2 Nx=8
xq2d xp bn ec gnd npn13G2 Nx=8

* TAIL, 20 TIMES THE CANCELLER REFERENCE
xqt1 ec vb_tail gnd gnd npn13G2 Nx=10
xqt2 ec vb_tail gnd gnd npn13G2 Nx=10
xqt3 ec vb_tail gnd gnd npn13G2 Nx=10
xqt4 ec vb_tail gnd gnd npn13G2 Nx=10

cw_bp bp gnd 15f                                        ; estimated wire load
cw_bn bn gnd 15f                                        ; estimated wire load
cw_ec ec gnd 15f                                        ; estimated wire load
.ends canceller
