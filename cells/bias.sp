.subckt bias en_h en_hb ip_dac ip_det ip_cmp v_cas v_ce v_bal vb_bal vcc gnd

* PTAT CORE
xq_unit core_base core_base gnd gnd npn13G2 Nx=1
xq_wide1 core_collector core_base core_emitter gnd npn13G2 Nx=1 ; 1:8 emitter ratio
xq_wide2 core_collector core_base core_emitter gnd npn13G2 Nx=1
xq_wide3 core_collector core_base core_emitter gnd npn13G2 Nx=1
xq_wide4 core_collector core_base core_emitter gnd npn13G2 Nx=1
xq_wide5 core_collector core_base core_emitter gnd npn13G2 Nx=1
xq_wide6 core_collector core_base core_emitter gnd npn13G2 Nx=1
xq_wide7 core_collector core_base core_emitter gnd npn13G2 Nx=1
xq_wide8 core_collector core_base core_emitter gnd npn13G2 Nx=1
xr_ptat core_emitter gnd gnd rppd w=2u l=21.9u b=0 ; VT*ln8 over 2.9 kohm gives 20 uA
xm_level cascode_gate cascode_gate core_base gnd sg13_hv_nmos w=10u l=1u
xm_cascode core_gate cascode_gate core_collector gnd sg13_hv_nmos w=10u l=1u ; matches xm_level, so the wide side sits at VCE = VBE
xm_core1 core_gate core_gate vcc vcc sg13_hv_pmos w=5u l=1u ; 10 uA unit
xm_core2 core_gate core_gate vcc vcc sg13_hv_pmos w=5u l=1u
xm_core3 cascode_gate core_gate vcc vcc sg13_hv_pmos w=5u l=1u
xm_core4 cascode_gate core_gate vcc vcc sg13_hv_pmos w=5u l=1u

* START-UP
* The weak pull-up arms the kick device until the cascode gate rises, which happens only once the core carries current.
xm_start_pull start en_hb vcc vcc sg13_hv_pmos w=0.5u l=20u ; about 1 uA
xm_start_stop start cascode_gate gnd gnd sg13_hv_nmos w=2u l=1u
xm_start_kick core_gate start gnd gnd sg13_hv_nmos w=1u l=1u
xm_start_off start en_hb gnd gnd sg13_hv_nmos w=1u l=0.5u

* CORE FILTER
xr_core_filter core_gate mirror_gate gnd rppd w=0.5u l=380u b=0 ; 200 kohm
xc_core_filter mirror_gate vcc cap_cmim w=18u l=18u
xm_core_short_p mirror_gate fast_b core_gate vcc sg13_hv_pmos w=4u l=0.5u
xm_core_short_n mirror_gate fast core_gate gnd sg13_hv_nmos w=2u l=0.5u

* CURRENT SINKS
xm_turn sink_gate mirror_gate vcc vcc sg13_hv_pmos w=5u l=1u
xm_sink_ref sink_gate sink_gate gnd gnd sg13_hv_nmos w=10u l=2u
xm_dac1 ip_dac sink_gate gnd gnd sg13_hv_nmos w=10u l=2u ; five units for 50 uA
xm_dac2 ip_dac sink_gate gnd gnd sg13_hv_nmos w=10u l=2u
xm_dac3 ip_dac sink_gate gnd gnd sg13_hv_nmos w=10u l=2u
xm_dac4 ip_dac sink_gate gnd gnd sg13_hv_nmos w=10u l=2u
xm_dac5 ip_dac sink_gate gnd gnd sg13_hv_nmos w=10u l=2u
xm_det ip_det sink_gate gnd gnd sg13_hv_nmos w=10u l=2u
xm_cmp ip_cmp sink_gate gnd gnd sg13_hv_nmos w=10u l=2u

* BALUN TAIL REFERENCE
xm_tail_feed vb_bal mirror_gate vcc vcc sg13_hv_pmos w=132.5u l=1u ng=25 ; 265 uA, 6 % above 1/16 to cover the balun base current
xq_tail_ref vb_bal vb_bal gnd gnd npn13G2 Nx=1 ; 1/16 of the balun tail

* LINE REFERENCE STACK
* One 20 uA PTAT current through a diode and three resistors gives VBE plus a small PTAT step at each tap.
xm_stack_feed1 bal_tap mirror_gate vcc vcc sg13_hv_pmos w=5u l=1u
xm_stack_feed2 bal_tap mirror_gate vcc vcc sg13_hv_pmos w=5u l=1u
xr_stack_bal bal_tap ce_tap gnd rppd w=1u l=3.6u b=0
xr_stack_ce ce_tap cas_tap gnd rppd w=1u l=8.6u b=0
xr_stack_cas cas_tap stack_diode gnd rppd w=1u l=18.4u b=0
xq_stack stack_diode stack_diode gnd gnd npn13G2 Nx=1

* LINE FILTERS
xr_cas_filter cas_tap cas_filtered gnd rppd w=0.5u l=200u b=0 ; 104 kohm
xc_cas_filter cas_filtered gnd cap_cmim w=40u l=40u
xm_cas_short_p cas_filtered fast_b cas_tap vcc sg13_hv_pmos w=2u l=0.5u
xm_cas_short_n cas_filtered fast cas_tap gnd sg13_hv_nmos w=2u l=0.5u
xr_ce_filter ce_tap ce_filtered gnd rppd w=0.5u l=200u b=0
xc_ce_filter ce_filtered gnd cap_cmim w=40u l=40u
xm_ce_short_p ce_filtered fast_b ce_tap vcc sg13_hv_pmos w=2u l=0.5u
xm_ce_short_n ce_filtered fast ce_tap gnd sg13_hv_nmos w=2u l=0.5u
xr_bal_filter bal_tap bal_filtered gnd rppd w=0.5u l=200u b=0
xc_bal_filter bal_filtered gnd cap_cmim w=40u l=40u
xm_bal_short_p bal_filtered fast_b bal_tap vcc sg13_hv_pmos w=2u l=0.5u
xm_bal_short_n bal_filtered fast bal_tap gnd sg13_hv_nmos w=2u l=0.5u

* CASCODE LINE REGULATOR
xm_cas_tail1 cas_common mirror_gate vcc vcc sg13_hv_pmos w=5u l=1u
xm_cas_tail2 cas_common mirror_gate vcc vcc sg13_hv_pmos w=5u l=1u
xm_cas_in cas_drive cas_filtered cas_common vcc sg13_hv_pmos w=20u l=1u
xm_cas_sense cas_mirror cas_feedback cas_common vcc sg13_hv_pmos w=20u l=1u
xm_cas_mirror cas_mirror cas_mirror cas_low gnd sg13_hv_nmos w=4u l=2u
xm_cas_load cas_drive cas_mirror cas_low gnd sg13_hv_nmos w=4u l=2u
xm_cas_pass v_cas cas_drive vcc vcc sg13_hv_pmos w=8u l=1u
xr_cas_top v_cas cas_feedback gnd rppd w=1u l=107u b=0
xr_cas_bottom cas_feedback cas_foot gnd rppd w=1u l=80u b=0
xm_cas_foot cas_foot en_h gnd gnd sg13_hv_nmos w=4u l=0.5u
xm_cas_low cas_low en_h gnd gnd sg13_hv_nmos w=8u l=0.5u
xr_cas_zero cas_drive cas_comp gnd rppd w=1u l=10u b=0
xc_cas_comp cas_comp v_cas cap_cmim w=40u l=40u

* CE LINE REGULATOR
xm_ce_tail1 ce_common mirror_gate vcc vcc sg13_hv_pmos w=5u l=1u
xm_ce_tail2 ce_common mirror_gate vcc vcc sg13_hv_pmos w=5u l=1u
xm_ce_in ce_drive ce_filtered ce_common vcc sg13_hv_pmos w=20u l=1u
xm_ce_sense ce_mirror ce_feedback ce_common vcc sg13_hv_pmos w=20u l=1u
xm_ce_mirror ce_mirror ce_mirror ce_low gnd sg13_hv_nmos w=4u l=2u
xm_ce_load ce_drive ce_mirror ce_low gnd sg13_hv_nmos w=4u l=2u
xm_ce_pass v_ce ce_drive vcc vcc sg13_hv_pmos w=8u l=1u
xr_ce_top v_ce ce_feedback gnd rppd w=1u l=55u b=0
xr_ce_bottom ce_feedback ce_foot gnd rppd w=1u l=117u b=0
xm_ce_foot ce_foot en_h gnd gnd sg13_hv_nmos w=4u l=0.5u
xm_ce_low ce_low en_h gnd gnd sg13_hv_nmos w=8u l=0.5u
xr_ce_zero ce_drive ce_comp gnd rppd w=1u l=10u b=0
xc_ce_comp ce_comp v_ce cap_cmim w=20u l=20u

* BALUN LINE REGULATOR
xm_bal_tail1 bal_common mirror_gate vcc vcc sg13_hv_pmos w=5u l=1u
xm_bal_tail2 bal_common mirror_gate vcc vcc sg13_hv_pmos w=5u l=1u
xm_bal_in bal_drive bal_filtered bal_common vcc sg13_hv_pmos w=20u l=1u
xm_bal_sense bal_mirror bal_feedback bal_common vcc sg13_hv_pmos w=20u l=1u
xm_bal_mirror bal_mirror bal_mirror bal_low gnd sg13_hv_nmos w=4u l=2u
xm_bal_load bal_drive bal_mirror bal_low gnd sg13_hv_nmos w=4u l=2u
xm_bal_pass v_bal bal_drive vcc vcc sg13_hv_pmos w=8u l=1u
xr_bal_top v_bal bal_feedback gnd rppd w=1u l=80.8u b=0
xr_bal_bottom bal_feedback bal_foot gnd rppd w=1u l=122u b=0
xm_bal_foot bal_foot en_h gnd gnd sg13_hv_nmos w=4u l=0.5u
xm_bal_low bal_low en_h gnd gnd sg13_hv_nmos w=8u l=0.5u
xr_bal_zero bal_drive bal_comp gnd rppd w=1u l=10u b=0
xc_bal_comp bal_comp v_bal cap_cmim w=30u l=30u

* PARKING DIVIDER
xr_park_top vcc park_cas gnd rppd w=0.5u l=728u b=0 ; 1.35 Mohm string, about 2 uA
xr_park_mid park_cas park_bal gnd rppd w=0.5u l=182u b=0
xr_park_low park_bal park_ce gnd rppd w=0.5u l=650u b=0
xr_park_bottom park_ce gnd gnd rppd w=0.5u l=1040u b=0
xm_park_cas_p v_cas en_h park_cas vcc sg13_hv_pmos w=2u l=0.5u
xm_park_cas_n v_cas en_hb park_cas gnd sg13_hv_nmos w=2u l=0.5u
xm_park_bal_p v_bal en_h park_bal vcc sg13_hv_pmos w=2u l=0.5u
xm_park_bal_n v_bal en_hb park_bal gnd sg13_hv_nmos w=2u l=0.5u
xm_park_ce_p v_ce en_h park_ce vcc sg13_hv_pmos w=2u l=0.5u
xm_park_ce_n v_ce en_hb park_ce gnd sg13_hv_nmos w=2u l=0.5u

* PARKING CAPACITORS
* Each ratio counts the external line load to gnd (v_cas 10 pF, v_ce and v_bal 5 pF), so the lines follow vcc while it ramps.
xc_cas_up v_cas vcc cap_cmim w=135u l=135u
xc_cas_down v_cas gnd cap_cmim w=15u l=15u
xc_ce_up v_ce vcc cap_cmim w=52u l=52u
xc_ce_down v_ce gnd cap_cmim w=20u l=20u
xc_bal_up v_bal vcc cap_cmim w=83u l=83u
xc_bal_down v_bal gnd cap_cmim w=15u l=15u

* FAST-START ONE-SHOT
xr_delay en_h delay gnd rppd w=0.5u l=69u b=0
xc_delay delay gnd cap_cmim w=36u l=36u
xm_delay_p delay_low delay vcc vcc sg13_hv_pmos w=2u l=0.5u
xm_delay_n delay_low delay gnd gnd sg13_hv_nmos w=1u l=0.5u
xm_nand_p1 fast_b en_h vcc vcc sg13_hv_pmos w=2u l=0.5u
xm_nand_p2 fast_b delay_low vcc vcc sg13_hv_pmos w=2u l=0.5u
xm_nand_n1 fast_b en_h nand_mid gnd sg13_hv_nmos w=2u l=0.5u
xm_nand_n2 nand_mid delay_low gnd gnd sg13_hv_nmos w=2u l=0.5u
xm_fast_p fast fast_b vcc vcc sg13_hv_pmos w=4u l=0.5u
xm_fast_n fast fast_b gnd gnd sg13_hv_nmos w=2u l=0.5u

* POWER-DOWN
xm_off_gate core_gate en_h vcc vcc sg13_hv_pmos w=2u l=0.5u
xm_off_mirror mirror_gate en_h vcc vcc sg13_hv_pmos w=2u l=0.5u
xm_off_base core_base en_hb gnd gnd sg13_hv_nmos w=2u l=0.5u
xm_off_cascode cascode_gate en_hb gnd gnd sg13_hv_nmos w=2u l=0.5u
xm_off_collector core_collector en_hb gnd gnd sg13_hv_nmos w=2u l=0.5u
xm_off_sink sink_gate en_hb gnd gnd sg13_hv_nmos w=2u l=0.5u
xm_off_stack stack_diode en_hb gnd gnd sg13_hv_nmos w=2u l=0.5u
xm_off_tail vb_bal en_hb gnd gnd sg13_hv_nmos w=4u l=0.5u
xm_off_cas cas_drive en_h vcc vcc sg13_hv_pmos w=2u l=0.5u
xm_off_ce ce_drive en_h vcc vcc sg13_hv_pmos w=2u l=0.5u
xm_off_bal bal_drive en_h vcc vcc sg13_hv_pmos w=2u l=0.5u

.ends bias
