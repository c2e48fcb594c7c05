SEMPER-DRIVE trim sensor through the whole circuit, parts 0.5 dB either side of the trim target
.include harness.inc

* cal is high throughout and the strobe runs at 50 MHz from the logic rail. Codes 0, 16 and 31
* each give small-signal S21 by AC and the output of a 4 ns run at the tester's -18 dBm tone, so
* the output of a part of any S21 at the tone is interpolated over the three codes. At code 16
* the tone is then set so that the output is that of a 9.5 dB part up to 50 ns and of a 10.5 dB
* part after. Each level is reached by one correction from a 4 ns run at the first guess, and
* each window reads the decision of a strobe edge 30 or 40 ns into its level.
vs src_low 0 dc 0 ac 1 sin(0 0 {frf})
vs2 src src_low dc 0 sin(0 0 {frf} 50n)
ven en_src 0 dc {vlogic}
ren en_src en 1k
.param cal_level={vlogic} clk_level={vlogic}

.control
set num_threads=1
let logic = @vvlogic[dc]
set logic = "$&logic"
let tone = sqrt(8*50*1e-3*10^(-18/10))
set tone = "$&tone"

* CONDITIONS
* Each code is one condition: cal and en high, V_CTRL 2.1 V, and a tone whose value at the
* operating point is zero whatever its amplitude. Each is solved once, cold, in the deck's own
* circuit, and its analyses run in a copy that starts Newton from those nodes. The sensor HBTs
* conduct, so none is held off.
alter vtrim4 dc = 0
op
rusage totiter
wrnodev code0_op.ic
shell python3 $ROOT/scripts/nodeset.py ic run.sp code0_op.ic code0_seeded.sp

alter vtrim4 dc = $logic
alter vtrim3 dc = $logic
alter vtrim2 dc = $logic
alter vtrim1 dc = $logic
alter vtrim0 dc = $logic
op
rusage totiter
wrnodev code31_op.ic
shell python3 $ROOT/scripts/nodeset.py ic run.sp code31_op.ic code31_seeded.sp

alter vtrim3 dc = 0
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
op
rusage totiter
wrnodev code16_op.ic
shell python3 $ROOT/scripts/nodeset.py ic run.sp code16_op.ic code16_seeded.sp

* GAIN AT THE TONE
* Output power from the RMS over ten periods from 2 ns. The step stays at 10 ps: at tt a 20 ps
* step read the compression 0.17 dB larger.
destroy all
source code0_seeded.sp
alter vtrim4 dc = 0
save v(out_p) v(out_n)
ac lin 1 5.2e9 5.2e9
let s21_code0_db = db(sqrt(2)*(v(out_p)-v(out_n)))
set s0 = "$&s21_code0_db"
alter @vs[sin] = [ 0 $tone 5.2e9 ]
tran 2p 4n 0 10p
let vd = v(out_p) - v(out_n)
meas tran vd_rms rms vd from=2n to=3.923077n
let tone_code0_dbm = 10*log10(vd_rms^2/100/1e-3)
set o0 = "$&tone_code0_dbm"
rusage totiter tranpoints

destroy all
source code31_seeded.sp
alter vtrim3 dc = $logic
alter vtrim2 dc = $logic
alter vtrim1 dc = $logic
alter vtrim0 dc = $logic
save v(out_p) v(out_n)
ac lin 1 5.2e9 5.2e9
let s21_code31_db = db(sqrt(2)*(v(out_p)-v(out_n)))
set s31 = "$&s21_code31_db"
alter @vs[sin] = [ 0 $tone 5.2e9 ]
tran 2p 4n 0 10p
let vd = v(out_p) - v(out_n)
meas tran vd_rms rms vd from=2n to=3.923077n
let tone_code31_dbm = 10*log10(vd_rms^2/100/1e-3)
set o31 = "$&tone_code31_dbm"
rusage totiter tranpoints

destroy all
source code16_seeded.sp
save v(out_p) v(out_n) v(cmp_out) v(xdut.det) v(xdut.ref)
ac lin 1 5.2e9 5.2e9
let s21_db = db(sqrt(2)*(v(out_p)-v(out_n)))
set s16 = "$&s21_db"
alter @vs[sin] = [ 0 $tone 5.2e9 ]
tran 2p 4n 0 10p
let vd = v(out_p) - v(out_n)
meas tran vd_rms rms vd from=2n to=3.923077n
let tone_code16_dbm = 10*log10(vd_rms^2/100/1e-3)
set o16 = "$&tone_code16_dbm"

* COMPRESSION AT THE TRIM LEVEL
setplot const
let s = vector(3)
let o = vector(3)
let s[0] = $s0
let s[1] = $s16
let s[2] = $s31
let o[0] = $o0
let o[1] = $o16
let o[2] = $o31
let compression_code0_db = s[0] - (o[0] + 18)
let compression_code16_db = s[1] - (o[1] + 18)
let compression_code31_db = s[2] - (o[2] + 18)
let s21_code0_db = s[0]
let s21_db = s[1]
let s21_code31_db = s[2]
print s21_code0_db s21_db s21_code31_db
print compression_code0_db compression_code16_db compression_code31_db

* AIM LEVELS
* The output at the tone of a part of small-signal S21 x, linear in S21 between codes 0 and 16
* or 16 and 31 (beyond them, from the nearer pair). S21 must rise with the code.
if s[1] le s[0] or s[2] le s[1]
  echo "sensor: S21 does not rise with the code"
  quit 1
end
let x = vector(3)
let x[0] = 9.5
let x[1] = 10.0
let x[2] = 10.5
let aim = vector(3)
let k = 0
while k < 3
  if x[k] le s[1]
    let aim[k] = o[0] + (o[1] - o[0])*(x[k] - s[0])/(s[1] - s[0])
  else
    let aim[k] = o[1] + (o[2] - o[1])*(x[k] - s[1])/(s[2] - s[1])
  end
  let k = k + 1
end
let out_low_aim_dbm = aim[0]
let out_trim_dbm = aim[1]
let out_high_aim_dbm = aim[2]
print out_low_aim_dbm out_trim_dbm out_high_aim_dbm

* FIRST GUESSES AND ONE CORRECTION
* The first guess takes this part to compress as the part it stands for, then the tone moves by
* the miss of a 4 ns run.
let guess_low = out_low_aim_dbm - (s[1] - (x[0] - (out_low_aim_dbm + 18)))
let guess_high = out_high_aim_dbm - (s[1] - (x[2] - (out_high_aim_dbm + 18)))
let amp_low = sqrt(8*50*1e-3*10^(guess_low/10))
let amp_high = sqrt(8*50*1e-3*10^(guess_high/10))
set aim_low = "$&out_low_aim_dbm"
set aim_high = "$&out_high_aim_dbm"

set amp = "$&amp_low"
alter @vs[sin] = [ 0 $amp 5.2e9 ]
tran 2p 4n 0 10p
let vd = v(out_p) - v(out_n)
meas tran vd_rms rms vd from=2n to=3.923077n
let miss_low_db = $aim_low - 10*log10(vd_rms^2/100/1e-3)
set miss = "$&miss_low_db"
setplot const
let miss_low_db = $miss
let amp_low = amp_low*10^(miss_low_db/20)

set amp = "$&amp_high"
alter @vs[sin] = [ 0 $amp 5.2e9 ]
tran 2p 4n 0 10p
let vd = v(out_p) - v(out_n)
meas tran vd_rms rms vd from=2n to=3.923077n
let miss_high_db = $aim_high - 10*log10(vd_rms^2/100/1e-3)
set miss = "$&miss_high_db"
setplot const
let miss_high_db = $miss
let amp_high = amp_high*10^(miss_high_db/20)
print miss_low_db miss_high_db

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
let out_low_dbm = 10*log10(out_low_rms^2/100/1e-3)
let out_high_dbm = 10*log10(out_high_rms^2/100/1e-3)
let out_low_error_db = abs(out_low_dbm - $aim_low)
let out_high_error_db = abs(out_high_dbm - $aim_high)
print out_low_dbm out_high_dbm out_low_error_db out_high_error_db
meas tran cmp_low_v avg v(cmp_out) from=35n to=50n

* TRIP LEVEL
* det - ref over each window, strobe kickback included, interpolated to zero in dB between the
* two levels, and the trip's place against the output of a 10.0 dB part at the tone.
let dr = v(xdut.det) - v(xdut.ref)
meas tran dr_low avg dr from=30n to=50n
meas tran dr_high avg dr from=90n to=110n
let trip_dbm = out_low_dbm + (out_high_dbm - out_low_dbm)*dr_low/(dr_low - dr_high)
let trip_over_trim_db = trip_dbm - out_trim_dbm
print trip_dbm trip_over_trim_db
meas tran cmp_high_v avg v(cmp_out) from=95n to=110n
wrdata sensor_wave v(cmp_out) vd
rusage totiter tranpoints
shell python3 $ROOT/scripts/cputime.py
.endc
.end
