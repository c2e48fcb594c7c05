SEMPER-DRIVE HBT stress through power-up, both enable edges and large signal
.param nologic=0 frf=5.2e9
.param vsrc='sqrt(8*50*1e-3*pwr(10, -8/10))'

.include ../cells/semper_drive.sp

xdut rf_in out_p out_n v_ctrl en cal trim4 trim3 trim2 trim1 trim0 cmp_clk cmp_out vcc vlogic 0 semper_drive

* SEQUENCE
* vcc ramps in 1 us with en low, en rises at 1.2 us, a -8 dBm tone (3 dB past the input
* compression point) starts at 1.25 us at maximum gain, V_CTRL falls to 0.3 V at 1.30 us
* and en falls at 1.40 us. With nologic=1 the logic rail stays at 0 V throughout.
vvcc vcc 0 pwl(0 0 1u {vdd})
vvlogic vlogic 0 dc {vlogic*(1-nologic)}
ven en_src 0 pwl(0 0 1.2u 0 1.2002u {vlogic*(1-nologic)} 1.4u {vlogic*(1-nologic)} 1.4002u 0)
ren en_src en 100
vctrl ctrl_src 0 pwl(0 2.1 1.30u 2.1 1.32u 0.3)
rctrl ctrl_src v_ctrl 100
vs src 0 dc 0 sin(0 {vsrc*(1-nologic)} {frf} 1.25u)
rs src rf_in 50

rload out_p out_n 100
cload_p out_p 0 0.2p
cload_n out_n 0 0.2p
ccmp cmp_out 0 20f
rtrim4 vlogic trim4 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
rcal cal 0 1k
rclk cmp_clk 0 1k

.control
set num_threads=1
tran 5p 1.5u 0 50p
meas tran ivcc_end avg i(vvcc) from=1.45u to=1.5u
let supply_end_ua = -1e6*ivcc_end
print supply_end_ua
* HBT PROBES
.endc
.end
