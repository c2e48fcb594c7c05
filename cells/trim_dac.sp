.subckt trim_dac ip_dac t4_h t3_h t2_h t1_h t0_h en_h en_hb ir_f ir_a ir_b vcc gnd

* INPUT DIODE
xpin1 ip_dac ip_dac vcc vcc sg13_hv_pmos w=20u l=1u ng=2       ; short, so ip_dac slews in a few ns
xpin2 ip_dac ip_dac vcc vcc sg13_hv_pmos w=20u l=1u ng=2
xpcopy1 nref ip_dac vcc vcc sg13_hv_pmos w=20u l=1u ng=2       ; 1:1, 50 uA into the code mirror
xpcopy2 nref ip_dac vcc vcc sg13_hv_pmos w=20u l=1u ng=2

* CODE MIRROR
* I_T scales by (20 + code)/36, 0.56 to 1.42, so codes 0 and 31 bracket the slow and fast
* processes at 27 C with the trim target between them.
xnref nref nref gnd gnd sg13_hv_nmos w=18u l=2u ng=18           ; 18 fingers of 1 um, 2.8 uA each
xnfix bfix nref gnd gnd sg13_hv_nmos w=20u l=2u ng=20           ; 20 fingers for the offset
xnb4 b4 nref gnd gnd sg13_hv_nmos w=16u l=2u ng=16
xnb3 b3 nref gnd gnd sg13_hv_nmos w=8u l=2u ng=8
xnb2 b2 nref gnd gnd sg13_hv_nmos w=4u l=2u ng=4
xnb1 b1 nref gnd gnd sg13_hv_nmos w=2u l=2u ng=2
xnb0 b0 nref gnd gnd sg13_hv_nmos w=1u l=2u ng=1

* CODE SWITCHES
xsfix sum en_h bfix gnd sg13_hv_nmos w=4u l=0.5u                ; offset branch runs whenever enabled
xsb4 sum t4_h b4 gnd sg13_hv_nmos w=2u l=0.5u
xsb3 sum t3_h b3 gnd sg13_hv_nmos w=2u l=0.5u
xsb2 sum t2_h b2 gnd sg13_hv_nmos w=2u l=0.5u
xsb1 sum t1_h b1 gnd sg13_hv_nmos w=2u l=0.5u
xsb0 sum t0_h b0 gnd sg13_hv_nmos w=2u l=0.5u

* OUTPUT MIRROR
* Unit is 50 uA and every output takes two units. The summing diode runs at 100 uA.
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
