* DRIVER, SUPPLIES AND LOAD
* Every bench feeds the macro from a 50 ohm source into a 100 ohm load with 0.2 pF a side,
* and the logic inputs through 1 kohm from the logic rail.
.param vctrl=2.1 prf_dbm=-100 frf=5.2e9 cal_level=0 clk_level=0
.param vsrc='sqrt(8*50*1e-3*pwr(10, prf_dbm/10))'

.include ../cells/semper_drive.sp

xdut rf_in out_p out_n v_ctrl en cal trim4 trim3 trim2 trim1 trim0 cmp_clk cmp_out vcc vlogic 0 semper_drive

vvcc vcc 0 dc {vdd}
vvlogic vlogic 0 dc {vlogic}
vctrl ctrl_src 0 dc {vctrl}
rctrl ctrl_src v_ctrl 100

rs src rf_in 50 noisy=0
rload out_p out_n 100 noisy=0
cload_p out_p 0 0.2p
cload_n out_n 0 0.2p
ccmp cmp_out 0 20f

* TRIM CODE, CAL AND STROBE FROM THE LOGIC RAIL
* The code is 16 unless a bench alters the bit sources. cal_level and clk_level are 0 unless a
* bench sets them to vlogic.
vtrim4 trim4_src 0 dc {vlogic}
vtrim3 trim3_src 0 dc 0
vtrim2 trim2_src 0 dc 0
vtrim1 trim1_src 0 dc 0
vtrim0 trim0_src 0 dc 0
rtrim4 trim4_src trim4 1k
rtrim3 trim3_src trim3 1k
rtrim2 trim2_src trim2 1k
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k
vcal cal_src 0 dc {cal_level}
rcal cal_src cal 1k
vclk clk_src 0 pulse(0 {clk_level} 10n 0.2n 0.2n 9.8n 20n)
rclk clk_src cmp_clk 1k
