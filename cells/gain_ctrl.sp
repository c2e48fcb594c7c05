.subckt gain_ctrl v_ctrl it20 ir_a ir_b vb_m vb_c en_h en_hb vcc gnd

* CONTROL INPUT SWITCH
xtgn ctrl_in en_h v_ctrl gnd sg13_hv_nmos w=10u l=0.5u
xtgp ctrl_in en_hb v_ctrl vcc sg13_hv_pmos w=10u l=0.5u

* CONTROL SCALER
* The tap sits at 0.556*vcc when v_ctrl is at the knee, so the pair has room for
* its tail. The knee is set by ra:rb = 2:5 and the divider below at 4:5.
xra1 ctrl_in ra_mid gnd rppd w=0.5u l=46u b=0                 ; unit 24 kohm
xra2 ra_mid base_b gnd rppd w=0.5u l=46u b=0
xrb1 base_b rb_1 gnd rppd w=0.5u l=46u b=0
xrb2 rb_1 rb_2 gnd rppd w=0.5u l=46u b=0
xrb3 rb_2 rb_3 gnd rppd w=0.5u l=46u b=0
xrb4 rb_3 rb_4 gnd rppd w=0.5u l=46u b=0
xrb5 rb_4 gnd gnd rppd w=0.5u l=46u b=0
xrs1 base_b rs_1 gnd rsil w=0.5u l=78u b=0                     ; rsil tracks kT/q against rppd
xrs2 rs_1 rs_2 gnd rsil w=0.5u l=78u b=0
xrs3 rs_2 rs_3 gnd rsil w=0.5u l=78u b=0
xrs4 rs_3 base_a gnd rsil w=0.5u l=78u b=0

* KNEE DIVIDER
xpkn div_top en_hb vcc vcc sg13_hv_pmos w=4u l=0.5u
xrk1 div_top rk_1 gnd rppd w=0.5u l=21u b=0                    ; unit 11 kohm
xrk2 rk_1 rk_2 gnd rppd w=0.5u l=21u b=0
xrk3 rk_2 rk_3 gnd rppd w=0.5u l=21u b=0
xrk4 rk_3 base_a gnd rppd w=0.5u l=21u b=0
xrk5 base_a rk_5 gnd rppd w=0.5u l=21u b=0
xrk6 rk_5 rk_6 gnd rppd w=0.5u l=21u b=0
xrk7 rk_6 rk_7 gnd rppd w=0.5u l=21u b=0
xrk8 rk_7 rk_8 gnd rppd w=0.5u l=21u b=0
xrk9 rk_8 gnd gnd rppd w=0.5u l=21u b=0

* EXPONENTIAL PAIR
xqa loop_a base_a pair_e gnd npn13G2 Nx=1
xqb ir_b base_b pair_e gnd npn13G2 Nx=1
xpina loop_a en_hb ir_a vcc sg13_hv_pmos w=10u l=0.5u

* REFERENCE LOOP
xrloop loop_a loop_b gnd rppd w=1u l=4u b=0
xccomp loop_a gnd cap_cmim w=18u l=18u
xql vhold loop_b tail_g gnd npn13G2 Nx=1
xrl tail_g gnd gnd rppd w=0.5u l=96u b=0                       ; 15 uA follower bias
xmt pair_e tail_g gnd gnd sg13_hv_nmos w=40u l=1u ng=4

* FOLLOWER COLLECTOR
* The follower collector hangs one PMOS diode below vcc to keep its VCE under 1.4 V
* at the fast corner.
xpvs vh_top en_hb vcc vcc sg13_hv_pmos w=2u l=0.5u
xpvd vhold vhold vh_top vcc sg13_hv_pmos w=2u l=1u

* REMAINDER FOLD
* Gate on pair_e holds the QB collector one Vsg above the pair emitters.
xpf rem pair_e ir_b vcc sg13_hv_pmos w=40u l=1u ng=4
xnr rem rem gnd gnd sg13_hv_nmos w=20u l=1u ng=2                ; unit 50 uA

* MAIN REFERENCE
xpass vb_m en_h it20 gnd sg13_hv_nmos w=20u l=0.5u ng=2
xqm vb_m vb_m gnd gnd npn13G2 Nx=2                              ; 1:20 to the 4 x Nx=10 tail
xns01 vb_m rem gnd gnd sg13_hv_nmos w=20u l=1u ng=2             ; 10 units take I_C/20 out of it20
xns02 vb_m rem gnd gnd sg13_hv_nmos w=20u l=1u ng=2
xns03 vb_m rem gnd gnd sg13_hv_nmos w=20u l=1u ng=2
xns04 vb_m rem gnd gnd sg13_hv_nmos w=20u l=1u ng=2
xns05 vb_m rem gnd gnd sg13_hv_nmos w=20u l=1u ng=2
xns06 vb_m rem gnd gnd sg13_hv_nmos w=20u l=1u ng=2
xns07 vb_m rem gnd gnd sg13_hv_nmos w=20u l=1u ng=2
xns08 vb_m rem gnd gnd sg13_hv_nmos w=20u l=1u ng=2
xns09 vb_m rem gnd gnd sg13_hv_nmos w=20u l=1u ng=2
xns10 vb_m rem gnd gnd sg13_hv_nmos w=20u l=1u ng=2

* CANCELLER REFERENCE
xnc pc rem gnd gnd sg13_hv_nmos w=20u l=1u ng=2
xpc pc pc vcc vcc sg13_hv_pmos w=40u l=1u ng=4                  ; unit 50 uA
xpo01 vb_c pc vcc vcc sg13_hv_pmos w=40u l=1u ng=4              ; 10 units give I_C/20
xpo02 vb_c pc vcc vcc sg13_hv_pmos w=40u l=1u ng=4
xpo03 vb_c pc vcc vcc sg13_hv_pmos w=40u l=1u ng=4
xpo04 vb_c pc vcc vcc sg13_hv_pmos w=40u l=1u ng=4
xpo05 vb_c pc vcc vcc sg13_hv_pmos w=40u l=1u ng=4
xpo06 vb_c pc vcc vcc sg13_hv_pmos w=40u l=1u ng=4
xpo07 vb_c pc vcc vcc sg13_hv_pmos w=40u l=1u ng=4
xpo08 vb_c pc vcc vcc sg13_hv_pmos w=40u l=1u ng=4
xpo09 vb_c pc vcc vcc sg13_hv_pmos w=40u l=1u ng=4
xpo10 vb_c pc vcc vcc sg13_hv_pmos w=40u l=1u ng=4
xqc vb_c vb_c gnd gnd npn13G2 Nx=2

* POWER-DOWN
xnoffm vb_m en_hb gnd gnd sg13_hv_nmos w=4u l=0.5u
xnoffc vb_c en_hb gnd gnd sg13_hv_nmos w=4u l=0.5u
xnoffa loop_a en_hb gnd gnd sg13_hv_nmos w=1u l=0.5u
xnoffb ir_b en_hb gnd gnd sg13_hv_nmos w=1u l=0.5u
xnoffe pair_e en_hb gnd gnd sg13_hv_nmos w=1u l=0.5u
xnoffr rem en_hb gnd gnd sg13_hv_nmos w=1u l=0.5u
xnoffh vhold en_hb gnd gnd sg13_hv_nmos w=1u l=0.5u
xpoffc pc en_h vcc vcc sg13_hv_pmos w=1u l=0.5u

cw_vb_m vb_m gnd 5f    ; estimated wire load
cw_vb_c vb_c gnd 5f    ; estimated wire load

.ends gain_ctrl
