SEMPER-DRIVE trim sensor through the whole circuit, 0.5 dB either side of the trim target
.include harness.inc

* cal is high throughout and the strobe runs at 50 MHz from the logic rail. An AC run gives S21
* at code 16, and the tone is then set so that the output sits 0.5 dB under the -8 dBm target up
* to 60 ns and 0.5 dB over it after. The detector settles within 5 ns at tt and the comparator
* decides at the next strobe, so each level is read over 15 ns after two strobes, and the run
* ends with the second reading.
vs src_low 0 dc 0 ac 1 sin(0 0 {frf})
vs2 src src_low dc 0 sin(0 0 {frf} 60n)
ven en_src 0 dc {vlogic}
ren en_src en 1k
.param cal_level={vlogic} clk_level={vlogic}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 5.2e9 5.2e9
let s21_db = db(sqrt(2)*(v(out_p)-v(out_n)))
print s21_db

* TONE LEVELS
let amp_low = sqrt(8*50*1e-3*10^((-8.5 - s21_db)/10))
let amp_high = sqrt(8*50*1e-3*10^((-7.5 - s21_db)/10))
let amp_step = amp_high - amp_low
set amp_low = "$&amp_low"
set amp_step = "$&amp_step"
alter @vs[sin] = [ 0 $amp_low 5.2e9 ]
alter @vs2[sin] = [ 0 $amp_step 5.2e9 60n ]

tran 2p 110n 0 10p
meas tran cmp_low_v avg v(cmp_out) from=35n to=50n
meas tran cmp_high_v avg v(cmp_out) from=95n to=110n
let detected = v(xdut.det) - v(xdut.ref)
wrdata sensor_out.txt v(cmp_out) detected
.endc
.end
