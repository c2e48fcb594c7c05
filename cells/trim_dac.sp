.subckt trim_dac ip_dac t4_h t3_h t2_h t1_h t0_h en_h en_hb ir_f ir_a ir_b vcc gnd

* INPUT DIODE
* 40 um at 50 uA, so a 1 um leg of the same length carries 1.25 uA.
xpin1 ip_dac ip_dac vcc vcc sg13_hv_pmos w=20u l=1u ng=2       ; short, so ip_dac slews in a few ns
xpin2 ip_dac ip_dac vcc vcc sg13_hv_pmos w=20u l=1u ng=2

* CODE INVERTERS
xit4p t4_l t4_h vcc vcc sg13_hv_pmos w=2u l=0.5u
xit4n t4_l t4_h gnd gnd sg13_hv_nmos w=1u l=0.5u
xit3p t3_l t3_h vcc vcc sg13_hv_pmos w=2u l=0.5u
xit3n t3_l t3_h gnd gnd sg13_hv_nmos w=1u l=0.5u
xit2p t2_l t2_h vcc vcc sg13_hv_pmos w=2u l=0.5u
xit2n t2_l t2_h gnd gnd sg13_hv_nmos w=1u l=0.5u
xit1p t1_l t1_h vcc vcc sg13_hv_pmos w=2u l=0.5u
xit1n t1_l t1_h gnd gnd sg13_hv_nmos w=1u l=0.5u
xit0p t0_l t0_h vcc vcc sg13_hv_pmos w=2u l=0.5u
xit0n t0_l t0_h gnd gnd sg13_hv_nmos w=1u l=0.5u

* COARSE SEGMENTS, T4 AND T3
* I_T is the product of a coarse ratio set by t4 and t3 and a fine one set by t2 to t0. The code
* switches sit in the gates, so every leg of a mirror has its drain on the same node and the
* ratios carry no switch drop (drain switches left the coarse ratio 0.7 % short). The coarse
* levels are 54, 79, 116 and 189 half units, so each segment's ratio grows with current, where
* the gain moves less per dB of I_T. They sit 0.9 % a segment over that law, because the legs'
* drain voltage falls as nref rises with the level. The last leg runs only with both bits set.
xpseg nref ip_dac vcc vcc sg13_hv_pmos w=27u l=1u ng=54         ; 0.5 um fingers, always on when enabled
xpseg3 nref g3 vcc vcc sg13_hv_pmos w=12.5u l=1u ng=25
xpseg4 nref g4 vcc vcc sg13_hv_pmos w=31u l=1u ng=62
xpseg43 nref g43 vcc vcc sg13_hv_pmos w=24u l=1u ng=48          ; 189 - 116 - 79 + 54
xpon3 g3 t3_l ip_dac vcc sg13_hv_pmos w=2u l=0.5u
xpoff3 g3 t3_h vcc vcc sg13_hv_pmos w=1u l=0.5u
xpon4 g4 t4_l ip_dac vcc sg13_hv_pmos w=2u l=0.5u
xpoff4 g4 t4_h vcc vcc sg13_hv_pmos w=1u l=0.5u
xpon43a m43 t4_l ip_dac vcc sg13_hv_pmos w=2u l=0.5u
xpon43b g43 t3_l m43 vcc sg13_hv_pmos w=2u l=0.5u
xpoff43a g43 t4_h vcc vcc sg13_hv_pmos w=1u l=0.5u
xpoff43b g43 t3_h vcc vcc sg13_hv_pmos w=1u l=0.5u

* FINE MIRROR, T2 TO T0
* Against the reference's 24 units, sum takes 20 + fine code units in the top segment. The
* offset legs add 4 units with t3 low and 7 with t4 low, so the lower segments, where the gain
* moves more per dB of I_T, take finer steps (31, 27 and 24 + fine code units).
xnref nref nref gnd gnd sg13_hv_nmos w=24u l=2u ng=24           ; 24 fingers of 1 um, 1.4 to 4.9 uA each
xnfix sum nref gnd gnd sg13_hv_nmos w=20u l=2u ng=20            ; offset, runs whenever enabled
xnfix3 sum gf3 gnd gnd sg13_hv_nmos w=4u l=2u ng=4
xnfix4 sum gf4 gnd gnd sg13_hv_nmos w=7u l=2u ng=7
xnb2 sum gb2 gnd gnd sg13_hv_nmos w=4u l=2u ng=4
xnb1 sum gb1 gnd gnd sg13_hv_nmos w=2u l=2u ng=2
xnb0 sum gb0 gnd gnd sg13_hv_nmos w=1u l=2u ng=1
xnon3 gf3 t3_l nref gnd sg13_hv_nmos w=1u l=0.5u
xnoff3 gf3 t3_h gnd gnd sg13_hv_nmos w=1u l=0.5u
xnon4 gf4 t4_l nref gnd sg13_hv_nmos w=1u l=0.5u
xnoff4 gf4 t4_h gnd gnd sg13_hv_nmos w=1u l=0.5u
xnon2 gb2 t2_h nref gnd sg13_hv_nmos w=1u l=0.5u
xnoff2 gb2 t2_l gnd gnd sg13_hv_nmos w=1u l=0.5u
xnon1 gb1 t1_h nref gnd sg13_hv_nmos w=1u l=0.5u
xnoff1 gb1 t1_l gnd gnd sg13_hv_nmos w=1u l=0.5u
xnon0 gb0 t0_h nref gnd sg13_hv_nmos w=1u l=0.5u
xnoff0 gb0 t0_l gnd gnd sg13_hv_nmos w=1u l=0.5u

* OUTPUT MIRROR
* Every output copies the summing diode 1:1, about 91 uA at code 16.
xpsum1 sum sum vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpsum2 sum sum vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpra1 ir_a sum vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpra2 ir_a sum vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xprb1 ir_b sum vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xprb2 ir_b sum vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xprf1 ir_f sum vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xprf2 ir_f sum vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4

* POWER-DOWN
xpoffin ip_dac en_h vcc vcc sg13_hv_pmos w=1u l=0.5u
xpoffsum sum en_h vcc vcc sg13_hv_pmos w=1u l=0.5u
xnoffref nref en_hb gnd gnd sg13_hv_nmos w=1u l=0.5u

* OUTPUT PARKING
* ir_f and ir_a are parked low, because charge left on them at vcc is dumped into
* the fold and loop_a when the converter switches on.
xnoffif ir_f en_hb gnd gnd sg13_hv_nmos w=1u l=0.5u
xnoffia ir_a en_hb gnd gnd sg13_hv_nmos w=1u l=0.5u

cw_ir_f ir_f gnd 5f    ; estimated wire load
cw_sum sum gnd 5f      ; estimated wire load

* START KICKS
xkup_p kick_up en_hb vcc vcc sg13_hv_pmos w=8u l=0.5u ng=2
xkup_n kick_up en_hb gnd gnd sg13_hv_nmos w=4u l=0.5u
xkdn_p kick_dn en_h vcc vcc sg13_hv_pmos w=8u l=0.5u ng=2
xkdn_n kick_dn en_h gnd gnd sg13_hv_nmos w=4u l=0.5u
xknref nref kick_up cap_cmim w=11u l=11u
xksum sum kick_dn cap_cmim w=10.2u l=10.2u

.ends trim_dac
