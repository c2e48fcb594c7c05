.subckt semper_drive rf_in out_p out_n v_ctrl en cal trim4 trim3 trim2 trim1 trim0 cmp_clk cmp_out vcc vlogic gnd

* LOGIC INPUTS TO THE 2.5 V RAIL
xup_en en en_h en_hb vcc vlogic gnd level_up
xup_cal cal cal_h cal_hb vcc vlogic gnd level_up
xup_t4 trim4 t4_h t4_hb vcc vlogic gnd level_up
xup_t3 trim3 t3_h t3_hb vcc vlogic gnd level_up
xup_t2 trim2 t2_h t2_hb vcc vlogic gnd level_up
xup_t1 trim1 t1_h t1_hb vcc vlogic gnd level_up
xup_t0 trim0 t0_h t0_hb vcc vlogic gnd level_up
xup_clk cmp_clk clk_h clk_hb vcc vlogic gnd level_up

* BIAS AND GAIN CONTROL
xbias en_h en_hb ip_dac ip_det ip_cmp v_cas v_ce v_bal vb_bal vcc gnd bias
xdac ip_dac t4_h t3_h t2_h t1_h t0_h en_h en_hb ir_f ir_a ir_b vcc gnd trim_dac
xgain v_ctrl ir_f ir_a ir_b vb_m vb_c en_h en_hb vcc gnd gain_ctrl

* SIGNAL PATH
xbalun rf_in bal_p bal_n v_bal vb_bal v_cas en_h vcc gnd balun
xmain bal_p bal_n out_p out_n xp xn v_ce v_cas vb_m vcc gnd main_amp
xcanc bal_p bal_n xp xn v_ce vb_c gnd canceller

* TRIM SENSOR
xdet out_p out_n det ref cal_h cal_hb ip_det vcc gnd detector
xcmp det ref clk_h clk_hb cal_h cal_hb ip_cmp cmp_h vcc gnd comparator
xdown cmp_h cmp_out vlogic gnd level_down

cw_bal_p bal_p gnd 20f                                  ; estimated wire load, balun to both pairs
cw_bal_n bal_n gnd 20f                                  ; estimated wire load
cw_vb_m vb_m gnd 30f                                    ; estimated wire load, tail line
cw_vb_c vb_c gnd 30f                                    ; estimated wire load
.ends semper_drive
