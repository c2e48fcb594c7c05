.subckt bias en_h en_hb ip_dac ip_det ip_cmp v_cas v_ce v_bal vb_bal vcc gnd

* PTAT CORE
* Self-heating is off in the core. Its thermal node went to NaN from the zero-current start in
* some mismatch samples, and at 58 uA the devices warm by well under 1 K.
xq_unit core_base core_base gnd gnd npn13G2 Nx=1 selft=0 ; unit emitter
xq_wide1 core_collector core_base core_emitter gnd npn13G2 Nx=1 selft=0 ; 1:8 emitter ratio
xq_wide2 core_collector core_base core_emitter gnd npn13G2 Nx=1 selft=0
xq_wide3 core_collector core_base core_emitter gnd npn13G2 Nx=1 selft=0
xq_wide4 core_collector core_base core_emitter gnd npn13G2 Nx=1 selft=0
xq_wide5 core_collector core_base core_emitter gnd npn13G2 Nx=1 selft=0
xq_wide6 core_collector core_base core_emitter gnd npn13G2 Nx=1 selft=0
xq_wide7 core_collector core_base core_emitter gnd npn13G2 Nx=1 selft=0
xq_wide8 core_collector core_base core_emitter gnd npn13G2 Nx=1 selft=0
xr_ptat core_emitter gnd gnd rppd w=6u l=22.23u b=0 ; VT*ln8 over 0.97 kohm gives about 58 uA
xm_level cascode_gate cascode_gate core_base gnd sg13_hv_nmos w=10u l=1u ; lifts the cascode gate one Vgs above VBE
xm_cascode core_gate cascode_gate core_collector gnd sg13_hv_nmos w=10u l=1u ; matches xm_level, so the wide side sits at VCE = VBE
xm_core1 core_gate core_gate vcc vcc sg13_hv_pmos w=5u l=1u ; 10 uA unit, six per branch
xm_core2 core_gate core_gate vcc vcc sg13_hv_pmos w=5u l=1u
xm_core3 core_gate core_gate vcc vcc sg13_hv_pmos w=5u l=1u
xm_core4 core_gate core_gate vcc vcc sg13_hv_pmos w=5u l=1u
xm_core5 core_gate core_gate vcc vcc sg13_hv_pmos w=5u l=1u
xm_core6 core_gate core_gate vcc vcc sg13_hv_pmos w=5u l=1u
xm_core7 cascode_gate core_gate vcc vcc sg13_hv_pmos w=5u l=1u
xm_core8 cascode_gate core_gate vcc vcc sg13_hv_pmos w=5u l=1u
xm_core9 cascode_gate core_gate vcc vcc sg13_hv_pmos w=5u l=1u
xm_core10 cascode_gate core_gate vcc vcc sg13_hv_pmos w=5u l=1u
xm_core11 cascode_gate core_gate vcc vcc sg13_hv_pmos w=5u l=1u
xm_core12 cascode_gate core_gate vcc vcc sg13_hv_pmos w=5u l=1u

* START-UP
* The stop device is driven by a copy of the core current, not by a core node. A stuck core can hold the cascode gate near 1.2 V at the slow corner.
xm_start_copy start_sense core_gate vcc vcc sg13_hv_pmos w=5u l=1u ; one 10 uA unit
xr_start_sense start_sense gnd gnd rppd w=0.5u l=380u b=0 ; 200 kohm, well above the stop threshold at every corner
xm_start_pull start en_hb vcc vcc sg13_hv_pmos w=0.5u l=5u ; a few uA, easily overridden by the stop device
xm_start_stop start start_sense gnd gnd sg13_hv_nmos w=4u l=1u
xm_start_kick core_gate start gnd gnd sg13_hv_nmos w=2u l=1u ; strong enough to slew the mirror gate line
xm_start_off start en_hb gnd gnd sg13_hv_nmos w=1u l=0.5u

* CORE FILTER
* The fast-start pulse shorts each filter resistor with a transmission gate.
xr_core_filter core_gate mirror_gate gnd rppd w=0.5u l=95u b=0 ; 50 kohm, about 2 MHz with the mirror gates
xc_core_filter mirror_gate vcc cap_cmim w=14u l=14u
xm_core_short_p mirror_gate fast_b core_gate vcc sg13_hv_pmos w=5u l=0.5u
xm_core_short_n mirror_gate fast core_gate gnd sg13_hv_nmos w=5u l=0.5u

* CURRENT SINKS
xm_turn1 sink_gate mirror_gate vcc vcc sg13_hv_pmos w=5u l=1u ; 40 uA keeps the sink gate line quick
xm_turn2 sink_gate mirror_gate vcc vcc sg13_hv_pmos w=5u l=1u
xm_turn3 sink_gate mirror_gate vcc vcc sg13_hv_pmos w=5u l=1u
xm_turn4 sink_gate mirror_gate vcc vcc sg13_hv_pmos w=5u l=1u
xm_sink_ref1 sink_gate sink_gate gnd gnd sg13_hv_nmos w=5.2u l=1u ; 4 % wide for the higher drain voltage of the outputs
xm_sink_ref2 sink_gate sink_gate gnd gnd sg13_hv_nmos w=5.2u l=1u
xm_sink_ref3 sink_gate sink_gate gnd gnd sg13_hv_nmos w=5.2u l=1u
xm_sink_ref4 sink_gate sink_gate gnd gnd sg13_hv_nmos w=5.2u l=1u
xm_dac1 ip_dac sink_gate gnd gnd sg13_hv_nmos w=5u l=1u ; five units for 50 uA
xm_dac2 ip_dac sink_gate gnd gnd sg13_hv_nmos w=5u l=1u
xm_dac3 ip_dac sink_gate gnd gnd sg13_hv_nmos w=5u l=1u
xm_dac4 ip_dac sink_gate gnd gnd sg13_hv_nmos w=5u l=1u
xm_dac5 ip_dac sink_gate gnd gnd sg13_hv_nmos w=5u l=1u
xm_det ip_det sink_gate gnd gnd sg13_hv_nmos w=5u l=1u ; one unit for 10 uA
xm_cmp ip_cmp sink_gate gnd gnd sg13_hv_nmos w=5u l=1u

* BALUN TAIL REFERENCE
* The 1 mA feed has its own diode on the sink line. On the mirror line its 1.2 pF of gate would
* slow the core's start to a 20 ns time constant at the slow corner.
xm_tail_sink1 tail_gate sink_gate gnd gnd sg13_hv_nmos w=5u l=1u ; five units for 50 uA, like the DAC feed
xm_tail_sink2 tail_gate sink_gate gnd gnd sg13_hv_nmos w=5u l=1u
xm_tail_sink3 tail_gate sink_gate gnd gnd sg13_hv_nmos w=5u l=1u
xm_tail_sink4 tail_gate sink_gate gnd gnd sg13_hv_nmos w=5u l=1u
xm_tail_sink5 tail_gate sink_gate gnd gnd sg13_hv_nmos w=5u l=1u
xm_tail_diode tail_gate tail_gate vcc vcc sg13_hv_pmos w=16.33u l=0.7u ng=5 ; 2.5 % under five feed fingers, for the sinks running under 10 uA a unit
xm_tail_feed vb_bal tail_gate vcc vcc sg13_hv_pmos w=334.8u l=0.7u ng=100 ; 1 mA, width set for 4.0 mA in the balun
xq_tail_ref vb_bal vb_bal gnd gnd npn13G2 Nx=1 ; 1/4 of the balun tail

* CASCODE REFERENCE
* Each reference is a VBE multiplier under a PTAT step. The multiplier gain and the step were set together so that
* every line tracks the VBE of an RF device (npn13G2 at 0.5 mA per emitter) from -40 to 85 C.
xm_cas_feed1 cas_ref mirror_gate vcc vcc sg13_hv_pmos w=5u l=1u ; 40 uA keeps the reference quick after enable
xm_cas_feed2 cas_ref mirror_gate vcc vcc sg13_hv_pmos w=5u l=1u
xm_cas_feed3 cas_ref mirror_gate vcc vcc sg13_hv_pmos w=5u l=1u
xm_cas_feed4 cas_ref mirror_gate vcc vcc sg13_hv_pmos w=5u l=1u
xr_cas_ptat cas_ref cas_top gnd rppd w=1u l=10.46u b=0 ; PTAT step
xq_cas_vbe cas_top cas_base gnd gnd npn13G2 Nx=1 ; VCE stays near 1.5 VBE
xr_cas_upper cas_top cas_base gnd rppd w=0.5u l=81.78u b=0 ; VBE gain 1.47
xr_cas_lower cas_base gnd gnd rppd w=0.5u l=175.00u b=0 ; about 8 uA
xr_cas_filter cas_ref cas_smooth gnd rppd w=0.5u l=385u b=0 ; 200 kohm, 1.6 MHz with 0.5 pF
xm_cas_smooth_p cas_smooth en_hb cas_filtered vcc sg13_hv_pmos w=1u l=0.5u ; opens in power-down so the filter cap can be preset
xm_cas_smooth_n cas_smooth en_h cas_filtered gnd sg13_hv_nmos w=1u l=0.5u
xc_cas_filter cas_filtered gnd cap_cmim w=18u l=18u
xm_cas_short_p cas_filtered fast_b cas_ref vcc sg13_hv_pmos w=2u l=0.5u
xm_cas_short_n cas_filtered fast cas_ref gnd sg13_hv_nmos w=2u l=0.5u

* CE REFERENCE
xm_ce_feed1 ce_ref mirror_gate vcc vcc sg13_hv_pmos w=5u l=1u
xm_ce_feed2 ce_ref mirror_gate vcc vcc sg13_hv_pmos w=5u l=1u
xm_ce_feed3 ce_ref mirror_gate vcc vcc sg13_hv_pmos w=5u l=1u
xm_ce_feed4 ce_ref mirror_gate vcc vcc sg13_hv_pmos w=5u l=1u
xr_ce_ptat ce_ref ce_top gnd rppd w=1u l=16.41u b=0
xq_ce_vbe ce_top ce_base gnd gnd npn13G2 Nx=1
xr_ce_upper ce_top ce_base gnd rppd w=0.5u l=85.65u b=0 ; VBE gain 1.49
xr_ce_lower ce_base gnd gnd rppd w=0.5u l=175.00u b=0
xr_ce_filter ce_ref ce_smooth gnd rppd w=0.5u l=385u b=0 ; 200 kohm
xm_ce_smooth_p ce_smooth en_hb ce_filtered vcc sg13_hv_pmos w=1u l=0.5u
xm_ce_smooth_n ce_smooth en_h ce_filtered gnd sg13_hv_nmos w=1u l=0.5u
xc_ce_filter ce_filtered gnd cap_cmim w=18u l=18u
xm_ce_short_p ce_filtered fast_b ce_ref vcc sg13_hv_pmos w=2u l=0.5u
xm_ce_short_n ce_filtered fast ce_ref gnd sg13_hv_nmos w=2u l=0.5u

* BALUN REFERENCE
xm_bal_feed1 bal_ref mirror_gate vcc vcc sg13_hv_pmos w=5u l=1u
xm_bal_feed2 bal_ref mirror_gate vcc vcc sg13_hv_pmos w=5u l=1u
xm_bal_feed3 bal_ref mirror_gate vcc vcc sg13_hv_pmos w=5u l=1u
xm_bal_feed4 bal_ref mirror_gate vcc vcc sg13_hv_pmos w=5u l=1u
xr_bal_ptat bal_ref bal_top gnd rppd w=1u l=18.97u b=0
xq_bal_vbe bal_top bal_base gnd gnd npn13G2 Nx=1
xr_bal_upper bal_top bal_base gnd rppd w=0.5u l=80.48u b=0 ; VBE gain 1.46
xr_bal_lower bal_base gnd gnd rppd w=0.5u l=175.00u b=0
xr_bal_filter bal_ref bal_smooth gnd rppd w=0.5u l=385u b=0 ; 200 kohm
xm_bal_smooth_p bal_smooth en_hb bal_filtered vcc sg13_hv_pmos w=1u l=0.5u
xm_bal_smooth_n bal_smooth en_h bal_filtered gnd sg13_hv_nmos w=1u l=0.5u
xc_bal_filter bal_filtered gnd cap_cmim w=18u l=18u
xm_bal_short_p bal_filtered fast_b bal_ref vcc sg13_hv_pmos w=2u l=0.5u
xm_bal_short_n bal_filtered fast bal_ref gnd sg13_hv_nmos w=2u l=0.5u

* CASCODE LINE REGULATOR
* The line caps make the output pole dominant. The series RC on the drive node sets the drive impedance near crossover.
xm_cas_tail1 cas_common sink_gate gnd gnd sg13_hv_nmos w=5u l=1u ; 40 uA tail
xm_cas_tail2 cas_common sink_gate gnd gnd sg13_hv_nmos w=5u l=1u
xm_cas_tail3 cas_common sink_gate gnd gnd sg13_hv_nmos w=5u l=1u
xm_cas_tail4 cas_common sink_gate gnd gnd sg13_hv_nmos w=5u l=1u
xm_cas_in cas_drive cas_filtered cas_common gnd sg13_hv_nmos w=20u l=1u ng=2 ; wide pair for a few mV of offset
xm_cas_sense cas_mirror cas_feedback cas_common gnd sg13_hv_nmos w=20u l=1u ng=2
xm_cas_mirror cas_mirror cas_mirror vcc vcc sg13_hv_pmos w=10u l=1u
xm_cas_load cas_drive cas_mirror vcc vcc sg13_hv_pmos w=10u l=1u
xr_cas_zero cas_drive cas_zero gnd rppd w=1u l=77u b=0 ; 20 kohm
xm_cas_zero_p cas_zero en_hb cas_comp vcc sg13_hv_pmos w=2u l=0.5u
xm_cas_zero_n cas_zero en_h cas_comp gnd sg13_hv_nmos w=2u l=0.5u
xc_cas_comp cas_comp vcc cap_cmim w=45u l=45u ; 3 pF, the zero near 2.6 MHz keeps 64 degrees at fast and -40 C
xm_cas_pass v_cas cas_drive vcc vcc sg13_hv_pmos w=40u l=0.5u ng=4 ; sized to slew the line caps at enable
xr_cas_top v_cas cas_feedback gnd rppd w=1u l=69u b=0 ; gain 1.6 at about 40 uA
xr_cas_bottom cas_feedback cas_foot gnd rppd w=1u l=115u b=0
xm_cas_foot cas_foot en_h gnd gnd sg13_hv_nmos w=4u l=0.5u

* CE LINE REGULATOR
xm_ce_tail1 ce_common sink_gate gnd gnd sg13_hv_nmos w=5u l=1u ; 20 uA tail
xm_ce_tail2 ce_common sink_gate gnd gnd sg13_hv_nmos w=5u l=1u
xm_ce_in ce_drive ce_filtered ce_common gnd sg13_hv_nmos w=20u l=1u ng=2
xm_ce_sense ce_mirror v_ce ce_common gnd sg13_hv_nmos w=20u l=1u ng=2
xm_ce_mirror ce_mirror ce_mirror vcc vcc sg13_hv_pmos w=10u l=1u
xm_ce_load ce_drive ce_mirror vcc vcc sg13_hv_pmos w=10u l=1u
xr_ce_zero ce_drive ce_zero gnd rppd w=1u l=77u b=0
xm_ce_zero_p ce_zero en_hb ce_comp vcc sg13_hv_pmos w=2u l=0.5u
xm_ce_zero_n ce_zero en_h ce_comp gnd sg13_hv_nmos w=2u l=0.5u
xc_ce_comp ce_comp vcc cap_cmim w=26u l=26u
xm_ce_pass v_ce ce_drive vcc vcc sg13_hv_pmos w=40u l=0.5u ng=4
xr_ce_load v_ce ce_foot gnd rppd w=1u l=165u b=0 ; 30 uA standing load
xm_ce_foot ce_foot en_h gnd gnd sg13_hv_nmos w=4u l=0.5u

* BALUN LINE REGULATOR
xm_bal_tail1 bal_common sink_gate gnd gnd sg13_hv_nmos w=5u l=1u ; 20 uA tail
xm_bal_tail2 bal_common sink_gate gnd gnd sg13_hv_nmos w=5u l=1u
xm_bal_in bal_drive bal_filtered bal_common gnd sg13_hv_nmos w=20u l=1u ng=2
xm_bal_sense bal_mirror bal_feedback bal_common gnd sg13_hv_nmos w=20u l=1u ng=2
xm_bal_mirror bal_mirror bal_mirror vcc vcc sg13_hv_pmos w=10u l=1u
xm_bal_load bal_drive bal_mirror vcc vcc sg13_hv_pmos w=10u l=1u
xr_bal_zero bal_drive bal_zero gnd rppd w=1u l=77u b=0
xm_bal_zero_p bal_zero en_hb bal_comp vcc sg13_hv_pmos w=2u l=0.5u
xm_bal_zero_n bal_zero en_h bal_comp gnd sg13_hv_nmos w=2u l=0.5u
xc_bal_comp bal_comp vcc cap_cmim w=26u l=26u
xm_bal_pass v_bal bal_drive vcc vcc sg13_hv_pmos w=40u l=0.5u ng=4
xr_bal_top v_bal bal_feedback gnd rppd w=1u l=25u b=0 ; gain 1.15 at about 30 uA
xr_bal_bottom bal_feedback bal_foot gnd rppd w=1u l=165u b=0
xm_bal_foot bal_foot en_h gnd gnd sg13_hv_nmos w=4u l=0.5u

* PARKING DIVIDER
xr_park_top vcc park_cas gnd rppd w=0.5u l=604u b=0 ; 1.3 Mohm string, 2.3 uA at the fast corner with the balun tail sink
xr_park_mid park_cas park_bal gnd rppd w=0.5u l=259u b=0
xr_park_low park_bal park_half gnd rppd w=0.5u l=390u b=0
xr_park_lower park_half park_ce gnd rppd w=0.5u l=260u b=0
xr_park_bottom park_ce gnd gnd rppd w=0.5u l=1040u b=0
xm_park_cas_p v_cas en_h park_cas vcc sg13_hv_pmos w=2u l=0.5u ; transmission gates pass every tap level
xm_park_cas_n v_cas en_hb park_cas gnd sg13_hv_nmos w=2u l=0.5u
* v_bal parks at half of vcc. The balun tail follows it one small-current V_BE lower.
xm_park_bal_p v_bal en_h park_half vcc sg13_hv_pmos w=2u l=0.5u
xm_park_bal_n v_bal en_hb park_half gnd sg13_hv_nmos w=2u l=0.5u
xm_park_ce_p v_ce en_h park_ce vcc sg13_hv_pmos w=2u l=0.5u
xm_park_ce_n v_ce en_hb park_ce gnd sg13_hv_nmos w=2u l=0.5u

* PARKING CAPACITORS
* Each ratio counts the external line load to gnd (v_cas 10 pF, v_ce and v_bal 5 pF), so the lines follow vcc while it ramps.
* The up capacitor on v_cas is 40.5 pF, split at the 75 x 75 um that one MIM device may hold.
* It was sized while the balun load node (0.6 pF) was parked on v_cas too; that node now parks
* on v_bal. v_cas parks at 0.75 vcc rather than 0.72, because at
* -40 C it works at 0.86 vcc, and the main cascode saw 1.46 V at enable after a supply ramp while
* the line was still slewing up.
xc_cas_up1 v_cas vcc cap_cmim w=70u l=70u
xc_cas_up2 v_cas vcc cap_cmim w=70u l=70u
xc_cas_up3 v_cas vcc cap_cmim w=70u l=70u
xc_cas_up4 v_cas vcc cap_cmim w=70u l=70u
xc_cas_up5 v_cas vcc cap_cmim w=70u l=70u
xc_cas_up6 v_cas vcc cap_cmim w=50u l=50u
xc_cas_down v_cas gnd cap_cmim w=15u l=15u
xc_ce_up v_ce vcc cap_cmim w=72u l=72u
xc_ce_down v_ce gnd cap_cmim w=61u l=61u
xc_bal_up1 v_bal vcc cap_cmim w=58.7u l=58.7u
xc_bal_up2 v_bal vcc cap_cmim w=58.7u l=58.7u
xc_bal_down v_bal gnd cap_cmim w=15u l=15u

* FAST-START ONE-SHOT
* The en_h edge is differentiated onto delay, which decays to gnd through the resistor, and the
* pulse lasts while delay is above the NAND threshold. delay rests at 0 V whenever the part is
* settled, where the simulator's gmin stepping also pulls it, so the one-shot no longer changes
* state along the gmin path of a cold operating point (about 20 % fewer Newton iterations).
* delay dips to about -vcc at the disable edge, which only the MIM, the poly resistor and two
* gates see.
xc_delay delay en_h cap_cmim w=36u l=36u                          ; 1.9 pF with 28 kohm, 50 ns over the NAND threshold
xr_delay delay gnd gnd rppd w=0.5u l=54u b=0
xm_nand_p1 fast_b en_h vcc vcc sg13_hv_pmos w=2u l=0.5u
xm_nand_p2 fast_b delay vcc vcc sg13_hv_pmos w=2u l=0.5u
xm_nand_n1 fast_b en_h nand_mid gnd sg13_hv_nmos w=2u l=0.5u
xm_nand_n2 nand_mid delay gnd gnd sg13_hv_nmos w=2u l=0.5u
xm_fast_p fast fast_b vcc vcc sg13_hv_pmos w=4u l=0.5u
xm_fast_n fast fast_b gnd gnd sg13_hv_nmos w=2u l=0.5u

* POWER-DOWN
xm_off_gate core_gate en_h vcc vcc sg13_hv_pmos w=2u l=0.5u
xm_off_mirror mirror_gate en_h vcc vcc sg13_hv_pmos w=2u l=0.5u
xm_off_tail_gate tail_gate en_h vcc vcc sg13_hv_pmos w=2u l=0.5u
xm_off_base core_base en_hb gnd gnd sg13_hv_nmos w=2u l=0.5u
xm_off_cascode cascode_gate en_hb gnd gnd sg13_hv_nmos w=2u l=0.5u
xm_off_collector core_collector en_hb gnd gnd sg13_hv_nmos w=2u l=0.5u
xm_off_sink sink_gate en_hb gnd gnd sg13_hv_nmos w=2u l=0.5u
xm_off_tail vb_bal en_hb gnd gnd sg13_hv_nmos w=4u l=0.5u ; holds the balun tail bases at gnd
xm_off_cas cas_drive en_h vcc vcc sg13_hv_pmos w=2u l=0.5u
xm_off_ce ce_drive en_h vcc vcc sg13_hv_pmos w=2u l=0.5u
xm_off_bal bal_drive en_h vcc vcc sg13_hv_pmos w=2u l=0.5u

* START LEVELS
* While powered down the reference and compensation caps are held near their working levels from the parking divider, so the lines do not droop after enable.
xm_preset_cas_filter cas_filtered en_hb park_half gnd sg13_hv_nmos w=1u l=0.5u
xm_preset_ce_filter ce_filtered en_hb park_half gnd sg13_hv_nmos w=1u l=0.5u
xm_preset_bal_filter bal_filtered en_hb park_half gnd sg13_hv_nmos w=1u l=0.5u
xm_preset_cas_comp cas_comp en_hb park_bal gnd sg13_hv_nmos w=1u l=0.5u
xm_preset_ce_comp ce_comp en_hb park_bal gnd sg13_hv_nmos w=1u l=0.5u
xm_preset_bal_comp bal_comp en_hb park_bal gnd sg13_hv_nmos w=1u l=0.5u

.ends bias
