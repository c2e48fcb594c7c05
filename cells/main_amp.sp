.subckt main_amp inp inn outp outn xp xn v_ce v_cas vb_tail vcc gnd

* INPUT COUPLING
xcp inp bp cap_cmim w=58u l=58u                         ; 5 pF against the 2 kohm feed, corner near 16 MHz
xcn inn bn cap_cmim w=58u l=58u
xrbp v_ce bp gnd rppd w=1u l=7.4u b=0                   ; 2 kohm base feed
xrbn v_ce bn gnd rppd w=1u l=7.4u b=0

* CE PAIR
* 32 emitters a side keep 0.3 mA an emitter at the full 10 mA, well clear of high injection.
xq1a xp bp em gnd npn13G2 Nx=8
xq1b xp bp em gnd npn13G2 Nx=8
xq1c xp bp em gnd npn13G2 Nx=8
xq1d xp bp em gnd npn13G2 Nx=8
xq2a xn bn em gnd npn13G2 Nx=8
xq2b xn bn em gnd npn13G2 Nx=8
xq2c xn bn em gnd npn13G2 Nx=8
xq2d xn bn em gnd npn13G2 Nx=8

* CB CASCODE
* The canceller's collectors land on xp and xn too, so both currents share this pair and its delay.
xq3a outn v_cas xp gnd npn13G2 Nx=8
xq3b outn v_cas xp gnd npn13G2 Nx=8
xq3c outn v_cas xp gnd npn13G2 Nx=8
xq3d outn v_cas xp gnd npn13G2 Nx=8
xq4a outp v_cas xn gnd npn13G2 Nx=8
xq4b outp v_cas xn gnd npn13G2 Nx=8
xq4c outp v_cas xn gnd npn13G2 Nx=8
xq4d outp v_cas xn gnd npn13G2 Nx=8
* One MIM device may hold at most 75 x 75 um, so the 9.6 pF is two devices.
xccas1 v_cas gnd cap_cmim w=56.6u l=56.6u                ; 2 x 4.8 pF, 3 ohm at 5.2 GHz under the cascode bases
xccas2 v_cas gnd cap_cmim w=56.6u l=56.6u

* LOADS
xrlp vcc outp gnd rppd w=20u l=4.6u b=0                 ; 60 ohm, 20 um wide for 10 mA
xrln vcc outn gnd rppd w=20u l=4.6u b=0

* TAIL, 20 TIMES THE MAIN REFERENCE
* MOS units rather than HBTs, because the kit gives each HBT instance 10 % area mismatch
* and the two tails must track to about 1 % for the cancellation floor.
xmt01 em vb_tail gnd gnd sg13_hv_nmos w=112u l=1u ng=4            ; 1 mA unit, long for matching and output resistance
xmt02 em vb_tail gnd gnd sg13_hv_nmos w=112u l=1u ng=4
xmt03 em vb_tail gnd gnd sg13_hv_nmos w=112u l=1u ng=4
xmt04 em vb_tail gnd gnd sg13_hv_nmos w=112u l=1u ng=4
xmt05 em vb_tail gnd gnd sg13_hv_nmos w=112u l=1u ng=4
xmt06 em vb_tail gnd gnd sg13_hv_nmos w=112u l=1u ng=4
xmt07 em vb_tail gnd gnd sg13_hv_nmos w=112u l=1u ng=4
xmt08 em vb_tail gnd gnd sg13_hv_nmos w=112u l=1u ng=4
xmt09 em vb_tail gnd gnd sg13_hv_nmos w=112u l=1u ng=4
xmt10 em vb_tail gnd gnd sg13_hv_nmos w=112u l=1u ng=4
xmt11 em vb_tail gnd gnd sg13_hv_nmos w=112u l=1u ng=4
xmt12 em vb_tail gnd gnd sg13_hv_nmos w=112u l=1u ng=4
xmt13 em vb_tail gnd gnd sg13_hv_nmos w=112u l=1u ng=4
xmt14 em vb_tail gnd gnd sg13_hv_nmos w=112u l=1u ng=4
xmt15 em vb_tail gnd gnd sg13_hv_nmos w=112u l=1u ng=4
xmt16 em vb_tail gnd gnd sg13_hv_nmos w=112u l=1u ng=4
xmt17 em vb_tail gnd gnd sg13_hv_nmos w=112u l=1u ng=4
xmt18 em vb_tail gnd gnd sg13_hv_nmos w=112u l=1u ng=4
xmt19 em vb_tail gnd gnd sg13_hv_nmos w=112u l=1u ng=4
xmt20 em vb_tail gnd gnd sg13_hv_nmos w=112u l=1u ng=4

.ends main_amp
