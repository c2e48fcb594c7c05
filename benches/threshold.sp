SEMPER-DRIVE detector threshold, output level at which cmp_out trips under a rising tone
.param frf=5.2e9 vcm=1.9

* SENSOR BLOCKS
* The detector, comparator and their bias run alone, with the output pins driven by ideal
* sources, so the level at the pins is the one set here.
xup_en en en_h en_hb vcc vlogic 0 level_up
xup_cal cal cal_h cal_hb vcc vlogic 0 level_up
xup_clk cmp_clk clk_h clk_hb vcc vlogic 0 level_up
xbias en_h en_hb ip_dac ip_det ip_cmp v_cas v_ce v_bal vb_bal vcc 0 bias
xdet out_p out_n det ref cal_h cal_hb ip_det vcc 0 detector
xcmp det ref clk_h clk_hb cal_h cal_hb ip_cmp cmp_h vcc 0 comparator
xdown cmp_h cmp_out vlogic 0 level_down

vvcc vcc 0 dc {vdd}
vvlogic vlogic 0 dc {vlogic}
ven en 0 dc {vlogic}
vcal cal 0 dc {vlogic}
vclk cmp_clk 0 pulse(0 {vlogic} 10n 0.2n 0.2n 9.8n 20n)
ccmp cmp_out 0 20f

* LOADS OF THE UNUSED BIAS OUTPUTS
vdac ip_dac vcc dc 0
cl_cas v_cas 0 10p
cl_ce v_ce 0 5p
cl_bal v_bal 0 5p

* TONE IN STEPS
* Six levels 0.25 dB apart around centre, 40 ns each. The average of det - ref over the last
* strobe period of each level (kickback and ripple included) is interpolated to zero, and
* cmp_out is read after each level's strobe at 30 ns.
.param centre=-8.0 step=0.25
.func level_dbm(t) {centre + step*(min(floor(t/40n), 5) - 2.5)}
.func amp(t) {sqrt(2*100*1e-3*pwr(10, level_dbm(t)/10))/2}
vcentre centre_level 0 dc {centre}
bp out_p 0 v = {vcm} + amp(time)*sin(2*pi*frf*time)
bn out_n 0 v = {vcm} - amp(time)*sin(2*pi*frf*time)

.control
set num_threads=1
op
let threshold_mv = 1000*(v(ref) - v(det))
print threshold_mv
tran 5p 240n 0 10p
let dr = v(det) - v(ref)
meas tran dr0 avg dr from=20n to=40n
meas tran dr1 avg dr from=60n to=80n
meas tran dr2 avg dr from=100n to=120n
meas tran dr3 avg dr from=140n to=160n
meas tran dr4 avg dr from=180n to=200n
meas tran dr5 avg dr from=220n to=240n
meas tran cmp0 find v(cmp_out) at=38n
meas tran cmp1 find v(cmp_out) at=78n
meas tran cmp2 find v(cmp_out) at=118n
meas tran cmp3 find v(cmp_out) at=158n
meas tran cmp4 find v(cmp_out) at=198n
meas tran cmp5 find v(cmp_out) at=238n
let drs = vector(6)
let drs[0] = dr0
let drs[1] = dr1
let drs[2] = dr2
let drs[3] = dr3
let drs[4] = dr4
let drs[5] = dr5
let centre = @vcentre[dc]
let found = 0
let k = 0
while k < 5
  if drs[k] < 0 & drs[k+1] >= 0
    let trip_dbm = centre + 0.25*(k - 2.5) + 0.25*drs[k]/(drs[k] - drs[k+1])
    let found = 1
  end
  let k = k + 1
end
let slope_mv_db = 1000*(dr5 - dr0)/1.25
let cmp_high_levels = (cmp0 gt 0.6) + (cmp1 gt 0.6) + (cmp2 gt 0.6) + (cmp3 gt 0.6) + (cmp4 gt 0.6) + (cmp5 gt 0.6)
print slope_mv_db cmp_high_levels
if found
  print trip_dbm
else
  echo "threshold: det - ref does not cross zero within the six levels"
end
wrdata threshold_wave dr v(cmp_out)
rusage totiter tranpoints
shell python3 $ROOT/scripts/cputime.py
.endc
.end
