.subckt gain_ctrl v_ctrl ir_f ir_a ir_b vb_m vb_c en_h en_hb vcc gnd

* CONTROL INPUT SWITCH
xtgn ctrl_in en_h v_ctrl gnd sg13_hv_nmos w=20u l=0.5u ng=2
xtgp ctrl_in en_hb v_ctrl vcc sg13_hv_pmos w=40u l=0.5u ng=4

* CONTROL SCALER
* Both pair bases sit at 0.6*vcc when v_ctrl is at the knee, which leaves room for the
* pair tail. The knee is set by the ratios alone (ra:rb = 3:10, divider 2:3).
xra1 ctrl_in ra_1 gnd rppd w=0.5u l=65u b=0                   ; unit 34 kohm
xra2 ra_1 ra_2 gnd rppd w=0.5u l=65u b=0
xra3 ra_2 base_b gnd rppd w=0.5u l=65u b=0
xrb01 base_b rb_1 gnd rppd w=0.5u l=65u b=0
xrb02 rb_1 rb_2 gnd rppd w=0.5u l=65u b=0
xrb03 rb_2 rb_3 gnd rppd w=0.5u l=65u b=0
xrb04 rb_3 rb_4 gnd rppd w=0.5u l=65u b=0
xrb05 rb_4 rb_5 gnd rppd w=0.5u l=65u b=0
xrb06 rb_5 rb_6 gnd rppd w=0.5u l=65u b=0
xrb07 rb_6 rb_7 gnd rppd w=0.5u l=65u b=0
xrb08 rb_7 rb_8 gnd rppd w=0.5u l=65u b=0
xrb09 rb_8 rb_9 gnd rppd w=0.5u l=65u b=0
xrb10 rb_9 gnd gnd rppd w=0.5u l=65u b=0
* rs must stay above about 0.4 times the divider source resistance. A smaller rs lets
* the scaler current pull the pair common mode below the tail headroom at v_ctrl = 0.3 V.
xrs1 base_b rs_1 gnd rsil w=0.5u l=126u b=0                    ; about 7 kohm total, rsil TC makes k follow kT/q
xrs2 rs_1 rs_2 gnd rsil w=0.5u l=126u b=0
xrs3 rs_2 rs_3 gnd rsil w=0.5u l=126u b=0
xrs4 rs_3 base_a gnd rsil w=0.5u l=126u b=0

* KNEE DIVIDER
xpkn div_top en_hb vcc vcc sg13_hv_pmos w=40u l=0.5u ng=4         ; wide, so its on-resistance does not move the knee
xrk1 div_top rk_1 gnd rppd w=0.5u l=26u b=0                    ; unit 13.3 kohm
xrk2 rk_1 base_a gnd rppd w=0.5u l=26u b=0
xrk3 base_a rk_3 gnd rppd w=0.5u l=26u b=0
xrk4 rk_3 rk_4 gnd rppd w=0.5u l=26u b=0
xrk5 rk_4 gnd gnd rppd w=0.5u l=26u b=0

* EXPONENTIAL PAIR
* Above the knee ir_b alone cannot feed I_E, and the saturation clamp supplies the rest.
* The self-heating node is off in both devices (each dissipates under 0.1 mW), because it
* did not converge with xqb saturated, and the pair must stay matched.
* Four instances a side, because the kit draws each instance's area apart by 10 % and
* the pair offset moves the knee.
xqa1 loop_a base_a pair_e gnd npn13G2 Nx=1 selft=0             ; 4 x 25 uA, same density as xqb at the knee
xqa2 loop_a base_a pair_e gnd npn13G2 Nx=1 selft=0
xqa3 loop_a base_a pair_e gnd npn13G2 Nx=1 selft=0
xqa4 loop_a base_a pair_e gnd npn13G2 Nx=1 selft=0
xqb1 ir_b base_b pair_e gnd npn13G2 Nx=1 selft=0
xqb2 ir_b base_b pair_e gnd npn13G2 Nx=1 selft=0
xqb3 ir_b base_b pair_e gnd npn13G2 Nx=1 selft=0
xqb4 ir_b base_b pair_e gnd npn13G2 Nx=1 selft=0
xpina loop_a en_hb ir_a vcc sg13_hv_pmos w=20u l=0.5u          ; opens ir_a in power-down

* REFERENCE LOOP
xrloop loop_a loop_b gnd rppd w=1u l=4u b=0                    ; only path from loop_a to the follower
xccomp comp_z gnd cap_cmim w=20u l=20u                         ; dominant pole on loop_a
xrcomp loop_a comp_z gnd rppd w=1u l=8u b=0                    ; zero near 130 MHz
xmf vcc loop_b tail_g gnd sg13_hv_nmos w=100u l=0.5u ng=10         ; level shift, so loop_a clears the pair emitters
xrl tail_g gnd gnd rppd w=0.5u l=24u b=0                       ; 12.5 kohm, 60 uA, keeps the tail gate pole above 1 GHz
* Before the loop closes at en the pair carries almost no current, so pair_e rose about 0.2 V
* over its level, and while xmt pulled it and the PMOS gates on it back down, loop_a slewed on and
* xqa saw over 1.5 V of VCE at the slow corner. The bleed keeps pair_e within about 80 mV.
xrpe pair_e gnd gnd rppd w=0.5u l=38u b=0                      ; about 20 kohm, 20 uA at 0.4 V
xmt pair_e tail_g gnd gnd sg13_hv_nmos w=40u l=0.5u ng=4           ; short, keeps the tail gate pole well above the loop

* REMAINDER FOLD
* The gate on pair_e holds the xqb collector one Vsg above the pair emitters.
xpf rem pair_e ir_b vcc sg13_hv_pmos w=56u l=0.7u ng=8
xnr rem rem gnd gnd sg13_hv_nmos w=20u l=2u ng=2                  ; unit, W/L = 10 at 100 uA
* Above the knee xpf carries nothing. Before the canceller floor below, rem floated there and
* the operating point was lost at the slow corner, so two 4 Mohm bleeds pull rem to gnd. They
* also take about 0.4 uA from I_C, which puts a floor under the cancellation: at V_CTRL = 0.3 V
* the gain rises by about 1.2 dB at slow and 0.9 dB at fast, so the output common mode stays
* 11 dB under the differential at slow (cm_margin), for about 1 dB of gcr (AC of the whole
* macro, nominal).
xbleedr1 rem gnd gnd rhigh w=0.5u l=1470u b=0                 ; 4 Mohm each, as the balun's xrsink
xbleedr2 rem gnd gnd rhigh w=0.5u l=1470u b=0

* CANCELLER FLOOR
* Twin copies of full take I_F out of ir_b and put it back into rem through a 1:1 PMOS mirror,
* so I_C = N*max(I_R - I_E, I_F) and rem, pc and vb_c keep a current above the knee. Below the
* knee the twins cancel, so they stay identical and their drains sit within about 0.5 V of each
* other.
xnfb ir_b full gnd gnd sg13_hv_nmos w=0.9u l=7u                 ; I_F, 1.25 uA at code 16, 1 uA net of the bleeds
xnff floor full gnd gnd sg13_hv_nmos w=0.9u l=7u
xpfd floor floor vcc vcc sg13_hv_pmos w=1u l=4u
xpfr rem floor vcc vcc sg13_hv_pmos w=1u l=4u                   ; long, as its drain sits 1.5 V below the diode's

* SATURATION CLAMP
* Above the knee xqb would pull ir_b to within 20 to 60 mV of pair_e, and that state cost
* Newton its convergence at the fast corner and -40 C. A follower supplies what xqb asks beyond
* ir_b, and holds ir_b one replica Vsg of xpf above pair_e less the follower's extra Vgs, so xqb
* keeps about 0.4 V or more of VCE while xpf stays off.
xpk clamp_g floor vcc vcc sg13_hv_pmos w=1u l=4u                ; I_F again, the reference current
xncd clamp_g clamp_g clamp_z gnd sg13_hv_nmos w=10u l=1u ng=2     ; weak inversion at I_F
xppz gnd pair_e clamp_z vcc sg13_hv_pmos w=56u l=0.7u ng=8       ; replica of xpf, so clamp_z tracks its threshold
xncl vcc clamp_g ir_b gnd sg13_hv_nmos w=40u l=1u ng=4            ; 0.14 mA at V_CTRL = 2.35 V, fast, 2.375 V, -40 C
* clamp_g rests at gnd in power-down and settles 0.01 to 0.22 V under vcc, charged by I_F alone.
* Below the knee xncl's gate capacitance carries part of that current into ir_b and on into rem,
* which ran I_C 0.5 % high at 0.3 V for 190 ns at the slow corner. The capacitor cuts that share to
* about a tenth, and clamp_g then takes about 2 us to arrive.
xcclamp clamp_g gnd cap_cmim w=20u l=20u                       ; 0.6 pF against about 0.07 pF of gates

* FULL-SCALE FOLD
* I_T reaches the main tail through a copy of the remainder fold and a PMOS mirror like the
* canceller's, so both tails see the same stages. Four dummy units give full the same
* capacitance per ampere as rem.
xpff full pair_e ir_f vcc sg13_hv_pmos w=56u l=0.7u ng=8
xnf0 full full gnd gnd sg13_hv_nmos w=20u l=2u ng=2
xnf1 nf_mid full gnd gnd sg13_hv_nmos w=20u l=2u ng=2
xnf2 nf_mid full gnd gnd sg13_hv_nmos w=20u l=2u ng=2
xnfd1 gnd full gnd gnd sg13_hv_nmos w=20u l=2u ng=2
xnfd2 gnd full gnd gnd sg13_hv_nmos w=20u l=2u ng=2
xnfd3 gnd full gnd gnd sg13_hv_nmos w=20u l=2u ng=2
xnfd4 gnd full gnd gnd sg13_hv_nmos w=20u l=2u ng=2
xnfcas pm ir_f nf_mid gnd sg13_hv_nmos w=80u l=1u ng=8
xpm1 pm pm vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpm2 pm pm vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpm3 pm pm vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpm4 pm pm vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpmcas vb_m pair_e pm_mid vcc sg13_hv_pmos w=800u l=0.5u ng=80     ; twice xpcas for twice the current
xpmo01 pm_mid pm vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4         ; 20 units give I_T/20
xpmo02 pm_mid pm vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpmo03 pm_mid pm vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpmo04 pm_mid pm vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpmo05 pm_mid pm vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpmo06 pm_mid pm vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpmo07 pm_mid pm vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpmo08 pm_mid pm vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpmo09 pm_mid pm vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpmo10 pm_mid pm vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpmo11 pm_mid pm vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpmo12 pm_mid pm vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpmo13 pm_mid pm vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpmo14 pm_mid pm vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpmo15 pm_mid pm vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpmo16 pm_mid pm vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpmo17 pm_mid pm vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpmo18 pm_mid pm vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpmo19 pm_mid pm vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpmo20 pm_mid pm vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4

* MAIN REFERENCE
xnref_m vb_m vb_m gnd gnd sg13_hv_nmos w=112u l=1u ng=4             ; one unit of the 20-unit main tail
xns01 vb_m rem gnd gnd sg13_hv_nmos w=20u l=2u ng=2             ; 5 units take I_C/20 out of vb_m
xns02 vb_m rem gnd gnd sg13_hv_nmos w=20u l=2u ng=2
xns03 vb_m rem gnd gnd sg13_hv_nmos w=20u l=2u ng=2
xns04 vb_m rem gnd gnd sg13_hv_nmos w=20u l=2u ng=2
xns05 vb_m rem gnd gnd sg13_hv_nmos w=20u l=2u ng=2

* CANCELLER REFERENCE
xnc nc_mid rem gnd gnd sg13_hv_nmos w=20u l=2u ng=2
xncas pc ir_b nc_mid gnd sg13_hv_nmos w=80u l=1u ng=8            ; cascode, holds xnc near the VDS of xns
xpc1 pc pc vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4                 ; same cell as the trim_dac outputs
xpc2 pc pc vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpcas vb_c pair_e po_mid vcc sg13_hv_pmos w=400u l=0.5u ng=40     ; holds the outputs near the diode's VDS
xpo01 po_mid pc vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4            ; 10 units give I_C/20
xpo02 po_mid pc vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpo03 po_mid pc vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpo04 po_mid pc vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpo05 po_mid pc vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpo06 po_mid pc vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpo07 po_mid pc vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpo08 po_mid pc vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpo09 po_mid pc vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xpo10 po_mid pc vcc vcc sg13_hv_pmos w=28u l=0.7u ng=4
xnref_c vb_c vb_c gnd gnd sg13_hv_nmos w=112u l=1u ng=4             ; one unit of the 20-unit canceller tail

* POWER-DOWN
xnoffm vb_m en_hb gnd gnd sg13_hv_nmos w=4u l=0.5u
xnoffc vb_c en_hb gnd gnd sg13_hv_nmos w=4u l=0.5u
xnoffa loop_a en_hb gnd gnd sg13_hv_nmos w=1u l=0.5u
xnoffb ir_b en_hb gnd gnd sg13_hv_nmos w=1u l=0.5u
xnoffe pair_e en_hb gnd gnd sg13_hv_nmos w=1u l=0.5u
xnoffr rem en_hb gnd gnd sg13_hv_nmos w=1u l=0.5u
xpoffc pc en_h vcc vcc sg13_hv_pmos w=1u l=0.5u
xpoffm pm en_h vcc vcc sg13_hv_pmos w=1u l=0.5u
xnofff full en_hb gnd gnd sg13_hv_nmos w=1u l=0.5u
xpofff floor en_h vcc vcc sg13_hv_pmos w=1u l=0.5u
xnoffg clamp_g en_hb gnd gnd sg13_hv_nmos w=1u l=0.5u

* START KICKS
* Each line would start from a rail and slew for several ns after its current arrives. At
* en a capacitor from a local edge lifts the NMOS lines and lowers the PMOS lines to about
* their thresholds, in proportion to each line's capacitance, so both tails keep in step.
xkup_p kick_up en_hb vcc vcc sg13_hv_pmos w=8u l=0.5u ng=2
xkup_n kick_up en_hb gnd gnd sg13_hv_nmos w=4u l=0.5u
xkdn_p kick_dn en_h vcc vcc sg13_hv_pmos w=8u l=0.5u ng=2
xkdn_n kick_dn en_h gnd gnd sg13_hv_nmos w=4u l=0.5u
xkrem rem kick_up cap_cmim w=13.8u l=13.8u
xkfull full kick_up cap_cmim w=13.8u l=13.8u
xkpc pc kick_dn cap_cmim w=12.3u l=12.3u
xkpm pm kick_dn cap_cmim w=17.4u l=17.4u
xkvbm vb_m kick_up cap_cmim w=31u l=31u
xkvbc vb_c kick_up cap_cmim w=31u l=31u
* floor rests at vcc and would slew about 1 V at I_F, so the floor source would reach rem some
* 50 ns after the floor sink leaves ir_b, with I_C short by N*I_F all that time. At the slow corner
* and 0.3 V that added 14 ns to the wake-up.
xkfloor floor kick_dn cap_cmim w=4.5u l=4.5u                     ; 77.1 ns at slow, 0.3 V (6.5 um: 82.1 ns)

* BASE LINE BLEEDS
* Equal bleeds on both lines keep I_M - I_C unchanged. The one on vb_c pulls the
* canceller tail fully off above the knee, where its reference carries no current.
xbleedm vb_m gnd gnd rppd w=0.5u l=160u b=0                    ; 83 kohm, 10 uA
xbleedc vb_c gnd gnd rppd w=0.5u l=160u b=0

cw_vb_m vb_m gnd 5f    ; estimated wire load
cw_vb_c vb_c gnd 5f    ; estimated wire load

.ends gain_ctrl
