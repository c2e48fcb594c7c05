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
* MOS units rather than HBTs, because the kit gives each HBT instance 10 % area mismatch
* and the two tails must track to about 1 % for the cancellation floor.
xmt01 ec vb_tail gnd gnd sg13_hv_nmos w=112u l=1u ng=4            ; 1 mA unit, long for matching and output resistance
xmt02 ec vb_tail gnd gnd sg13_hv_nmos w=112u l=1u ng=4
xmt03 ec vb_tail gnd gnd sg13_hv_nmos w=112u l=1u ng=4
xmt04 ec vb_tail gnd gnd sg13_hv_nmos w=112u l=1u ng=4
xmt05 ec vb_tail gnd gnd sg13_hv_nmos w=112u l=1u ng=4
xmt06 ec vb_tail gnd gnd sg13_hv_nmos w=112u l=1u ng=4
xmt07 ec vb_tail gnd gnd sg13_hv_nmos w=112u l=1u ng=4
xmt08 ec vb_tail gnd gnd sg13_hv_nmos w=112u l=1u ng=4
xmt09 ec vb_tail gnd gnd sg13_hv_nmos w=112u l=1u ng=4
xmt10 ec vb_tail gnd gnd sg13_hv_nmos w=112u l=1u ng=4
xmt11 ec vb_tail gnd gnd sg13_hv_nmos w=112u l=1u ng=4
xmt12 ec vb_tail gnd gnd sg13_hv_nmos w=112u l=1u ng=4
xmt13 ec vb_tail gnd gnd sg13_hv_nmos w=112u l=1u ng=4
xmt14 ec vb_tail gnd gnd sg13_hv_nmos w=112u l=1u ng=4
xmt15 ec vb_tail gnd gnd sg13_hv_nmos w=112u l=1u ng=4
xmt16 ec vb_tail gnd gnd sg13_hv_nmos w=112u l=1u ng=4
xmt17 ec vb_tail gnd gnd sg13_hv_nmos w=112u l=1u ng=4
xmt18 ec vb_tail gnd gnd sg13_hv_nmos w=112u l=1u ng=4
xmt19 ec vb_tail gnd gnd sg13_hv_nmos w=112u l=1u ng=4
xmt20 ec vb_tail gnd gnd sg13_hv_nmos w=112u l=1u ng=4

.ends canceller
