SEMPER-DRIVE trim sensor through the whole circuit, 0.5 dB either side of the trim target
.include harness.inc

* cal is high throughout and the strobe runs at 50 MHz from the logic rail. An AC run gives S21
* at code 16 as the first guess of the tone. The pairs are up to 0.5 dB compressed at the trim
* level, so a 4 ns run at each guess measures the output's fundamental and the tone is corrected
* by the shortfall. The output then sits 0.5 dB under the -8 dBm target up to 50 ns and 0.5 dB
* over it after. Each window reads the decision of a strobe edge 30 or 40 ns into its level,
* where the detector has long settled (under 10 ns in a run at the slow corner).
vs src_low 0 dc 0 ac 1 sin(0 0 {frf})
vs2 src src_low dc 0 sin(0 0 {frf} 50n)
ven en_src 0 dc {vlogic}
ren en_src en 1k
.param cal_level={vlogic} clk_level={vlogic}

.control
set num_threads=1

* CONDITION
* Every analysis here shares one operating point: cal and en high, V_CTRL 2.1 V, code 16, and a
* tone whose value at the operating point is zero whatever its amplitude. It is solved once and
* the analyses start Newton from its circuit nodes. The sensor HBTs conduct, so none is held off.
op
rusage totiter tranpoints
wrnodev sensor_op.ic
shell python3 $ROOT/scripts/nodeset.py ic run.sp sensor_op.ic sensor_seeded.sp
destroy all
source sensor_seeded.sp

save v(out_p) v(out_n) v(cmp_out)
ac lin 1 5.2e9 5.2e9
let s21_db = db(sqrt(2)*(v(out_p)-v(out_n)))
print s21_db
setplot const
let s21 = ac1.s21_db

* OUTPUT LEVELS
* Target peak differential output 0.5 dB under and over -8 dBm into 100 ohm. Each check run
* takes the RMS over ten periods from 2 ns.
let want_low = sqrt(2*100*1e-3*10^(-8.5/10))
let want_high = sqrt(2*100*1e-3*10^(-7.5/10))
let amp_low = sqrt(8*50*1e-3*10^((-8.5 - s21)/10))
let amp_high = sqrt(8*50*1e-3*10^((-7.5 - s21)/10))

* The step stays at 10 ps: at tt a 20 ps step read the compression 0.17 dB larger (0.394 against
* 0.227 dB at the lower level).
set amp = "$&amp_low"
alter @vs[sin] = [ 0 $amp 5.2e9 ]
tran 2p 4n 0 10p
let vd = v(out_p) - v(out_n)
meas tran vd_rms rms vd from=2n to=3.923077n
setplot const
let got_low = sqrt(2)*tran1.vd_rms
let amp_low = amp_low*want_low/got_low

set amp = "$&amp_high"
alter @vs[sin] = [ 0 $amp 5.2e9 ]
tran 2p 4n 0 10p
let vd = v(out_p) - v(out_n)
meas tran vd_rms rms vd from=2n to=3.923077n
setplot const
let got_high = sqrt(2)*tran2.vd_rms
let amp_high = amp_high*want_high/got_high

let shortfall_low_db = 20*log10(want_low/got_low)
let shortfall_high_db = 20*log10(want_high/got_high)
print shortfall_low_db shortfall_high_db

* DECISIONS
let amp_step = amp_high - amp_low
set amp_low = "$&amp_low"
set amp_step = "$&amp_step"
alter @vs[sin] = [ 0 $amp_low 5.2e9 ]
alter @vs2[sin] = [ 0 $amp_step 5.2e9 50n ]
tran 2p 110n 0 10p
let vd = v(out_p) - v(out_n)
meas tran out_low_rms rms vd from=35.0n to=44.615385n
meas tran out_high_rms rms vd from=95.0n to=104.615385n
let out_low_db = 20*log10(sqrt(2)*out_low_rms/want_low) - 8.5
let out_high_db = 20*log10(sqrt(2)*out_high_rms/want_high) - 7.5
print out_low_db out_high_db
meas tran cmp_low_v avg v(cmp_out) from=35n to=50n
meas tran cmp_high_v avg v(cmp_out) from=95n to=110n
wrdata sensor_wave v(cmp_out) vd
rusage totiter tranpoints
shell python3 $ROOT/scripts/cputime.py
.endc
.end
