.subckt trim_dac ip_dac t4_h t3_h t2_h t1_h t0_h en_h en_hb ir_f ir_a ir_b vcc gnd

* INPUT DIODE
* 40 um at 50 uA, so a 1 um leg of the same length carries 1.25 uA.
xpin1 ip_dac ip_dac vcc vcc sg13_hv_pmos w=20u l=1u ng=2       ; short, so ip_dac slews in a few ns
xpin2 ip_dac ip_dac vcc vcc sg13_hv_pmos w=20u l=1u ng=2

* COARSE SEGMENTS, T4 AND T3
* I_T is the product of two mirror ratios, the coarse one set by t4 and t3 and the fine one by
* t2 to t0, which keeps every step near 0.31 dB of I_T. The coarse legs give 27, 36, 48 and 64
* units, a ratio of 4/3 a segment, the same ratio that the fine legs span over 8 codes (32/24).
* Geometric segments need one leg that runs only with both bits set, made by two switches in
* series.
xpseg nref ip_dac vcc vcc sg13_hv_pmos w=27u l=1u ng=27         ; 27 units, always on when enabled
xpseg3 c3 ip_dac vcc vcc sg13_hv_pmos w=9u l=1u ng=9
xpseg4 c4 ip_dac vcc vcc sg13_hv_pmos w=21u l=1u ng=21
xpseg43 c43 ip_dac vcc vcc sg13_hv_pmos w=7u l=1u ng=7          ; 64 - 27 - 9 - 21
xsseg3 c3 t3_h nref gnd sg13_hv_nmos w=4u l=0.5u
xsseg4 c4 t4_h nref gnd sg13_hv_nmos w=4u l=0.5u
xsseg43a c43 t4_h m43 gnd sg13_hv_nmos w=4u l=0.5u
xsseg43b m43 t3_h nref gnd sg13_hv_nmos w=4u l=0.5u

* FINE MIRROR, T2 TO T0
* Against code 16, I_T is S*(24 + fine code)/1152, with S the coarse units, so 0.56 at code 0
* and 1.72 at code 31.
xnref nref nref gnd gnd sg13_hv_nmos w=20u l=2u ng=20           ; 20 fingers of 1 um, 1.7 to 4 uA each
xnfix bfix nref gnd gnd sg13_hv_nmos w=24u l=2u ng=24           ; 24 fingers for the offset
xnb2 b2 nref gnd gnd sg13_hv_nmos w=4u l=2u ng=4
xnb1 b1 nref gnd gnd sg13_hv_nmos w=2u l=2u ng=2
xnb0 b0 nref gnd gnd sg13_hv_nmos w=1u l=2u ng=1

* CODE SWITCHES
xsfix sum en_h bfix gnd sg13_hv_nmos w=4u l=0.5u                ; offset branch runs whenever enabled
xsb2 sum t2_h b2 gnd sg13_hv_nmos w=2u l=0.5u
xsb1 sum t1_h b1 gnd sg13_hv_nmos w=2u l=0.5u
xsb0 sum t0_h b0 gnd sg13_hv_nmos w=2u l=0.5u

* OUTPUT MIRROR
* Every output copies the summing diode 1:1, 72 uA at code 16.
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
