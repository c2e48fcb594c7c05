SEMPER-DRIVE trim sensor through the whole circuit
.include harness.inc

* cal is high throughout and the strobe runs at 50 MHz from the logic rail. The tone steps from
* -22 dBm to -14 dBm at 100 ns, 4 dB either side of the -18 dBm trim tone, so the output crosses
* the detector threshold with the pre-trim spread to spare.
.param alow='sqrt(8*50*1e-3*pwr(10, -22/10))' ahigh='sqrt(8*50*1e-3*pwr(10, -14/10))'
vs src_low 0 dc 0 sin(0 {alow} {frf})
vs2 src src_low dc 0 sin(0 {ahigh-alow} {frf} 100n)
ven en_src 0 dc {vlogic}
ren en_src en 1k
.param cal_level={vlogic} clk_level={vlogic}

.control
set num_threads=1
tran 2p 200n 0 10p
meas tran cmp_low_v avg v(cmp_out) from=75n to=90n
meas tran cmp_high_v avg v(cmp_out) from=175n to=190n
.endc
.end
