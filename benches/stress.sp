SEMPER-DRIVE HBT stress through power-up, power-down, both enable edges and large signal
.param frf=5.2e9
.options method=gear
.param vsrc='sqrt(8*50*1e-3*pwr(10, -8/10))'
* CASE

.include ../cells/semper_drive.sp

xdut rf_in out_p out_n v_ctrl en cal trim4 trim3 trim2 trim1 trim0 cmp_clk cmp_out vcc vlogic 0 semper_drive

* SEQUENCE
* ramp: vcc rises in 1 us with en low and en rises at 1.2 us.
* settled: the run starts from the DC power-down state at full vcc. en rises at 20 ns, a -8 dBm
* tone (3 dB past the input compression point) starts at 60 ns at maximum gain, V_CTRL falls to
* 0.3 V at 110 ns and en falls at 160 ns.
* no_logic: vcc rises in 1 us with the logic rail at 0 V throughout.
* enable_low_gain: the run starts from the DC power-down state at full vcc with V_CTRL at 0.3 V
* and no tone, en rises at 2 ns, and the run ends 70 ns later, once the converter's reference
* loop has closed.
vvcc vcc 0 pwl(0 {vdd*(1-ramp)} 1u {vdd})
vvlogic vlogic 0 dc {vlogic*(1-nologic)}
ven en_src 0 pwl(0 0 {t_on} 0 {t_on+0.2n} {vlogic*(1-nologic)} {t_off} {vlogic*(1-nologic)} {t_off+0.2n} 0)
ren en_src en 100
vctrl ctrl_src 0 pwl(0 {v_start} {t_low} {v_start} {t_low+20n} 0.3)
rctrl ctrl_src v_ctrl 100
vs src 0 dc 0 sin(0 {vsrc*tone} {frf} {t_tone})
rs src rf_in 50

rload out_p out_n 100
cload_p out_p 0 0.2p
cload_n out_n 0 0.2p
ccmp cmp_out 0 20f
vtrim4 trim4_src 0 dc {vlogic*floor(code/16)}
vtrim3 trim3_src 0 dc {vlogic*(floor(code/8) - 2*floor(code/16))}
vtrim2 trim2_src 0 dc {vlogic*(floor(code/4) - 2*floor(code/8))}
vtrim1 trim1_src 0 dc {vlogic*(floor(code/2) - 2*floor(code/4))}
vtrim0 trim0_src 0 dc {vlogic*(code - 2*floor(code/2))}
rtrim4 trim4_src trim4 1k
rtrim3 trim3_src trim3 1k
rtrim2 trim2_src trim2 1k
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k
rcal cal 0 1k
rclk cmp_clk 0 1k

.control
set num_threads=1
* RUN
let supply_end_ua = -1e6*ivcc_end
print supply_end_ua
rusage totiter tranpoints
* HBT PROBES
.endc
.end
