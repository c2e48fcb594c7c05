.subckt trim_dac ip_dac t4_h t3_h t2_h t1_h t0_h en_h en_hb it20 ir_a ir_b vcc gnd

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
* Unit is 50 uA. The summing diode takes two units and runs at 100 uA, so the shared
* gate line settles within about 16 ns after any code step.
xpsum1 sum sum vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpsum2 sum sum vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpra ir_a sum vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4             ; one unit each, same cell as it20
xprb ir_b sum vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
* The it20 cascode has its gate on gnd and is sized so the 20 units see about the
* same VDS as the ir_b unit. Without it the split error is near 0.8 %.
xptcas it20 gnd it20_mid vcc sg13_hv_pmos w=80u l=1u ng=8        ; Vsg near 1.9 V at 1 mA
xpt01 it20_mid sum vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4         ; 20 units
xpt02 it20_mid sum vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpt03 it20_mid sum vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpt04 it20_mid sum vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpt05 it20_mid sum vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpt06 it20_mid sum vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpt07 it20_mid sum vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpt08 it20_mid sum vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpt09 it20_mid sum vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpt10 it20_mid sum vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpt11 it20_mid sum vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpt12 it20_mid sum vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpt13 it20_mid sum vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpt14 it20_mid sum vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpt15 it20_mid sum vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpt16 it20_mid sum vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpt17 it20_mid sum vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpt18 it20_mid sum vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpt19 it20_mid sum vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpt20 it20_mid sum vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4

* POWER-DOWN
xpoffin ip_dac en_h vcc vcc sg13_hv_pmos w=1u l=0.5u
xpoffsum sum en_h vcc vcc sg13_hv_pmos w=1u l=0.5u
xnoffref nref en_hb gnd gnd sg13_hv_nmos w=1u l=0.5u

* OUTPUT PARKING
* it20 and ir_a are parked low, because charge left on them at vcc is dumped into
* vb_m and loop_a when the converter switches on.
xnoffit it20 en_hb gnd gnd sg13_hv_nmos w=1u l=0.5u
xnoffia ir_a en_hb gnd gnd sg13_hv_nmos w=1u l=0.5u

cw_it20 it20 gnd 5f    ; estimated wire load
cw_sum sum gnd 5f      ; estimated wire load

.ends trim_dac
