SEMPER-DRIVE supply power at maximum gain and power-down current
.include harness.inc

vs src 0 dc 0
ven en_src 0 dc {vlogic}
ren en_src en 1k

.control
set num_threads=1

* POWER, BOTH RAILS, V_CTRL = 2.1 V
alter vctrl dc = 2.1
tran 0.1n 40n
meas tran ivcc avg i(vvcc) from=20n to=40n
meas tran ivlogic avg i(vvlogic) from=20n to=40n
let power_mw = -1e3*(ivcc*@vvcc[dc] + ivlogic*@vvlogic[dc])
print power_mw

* POWER-DOWN, WORSE OF BOTH ENDS OF V_CTRL
* The current is taken from a transient, because a latch can sit metastable at a plain
* operating point.
alter ven dc = 0
alter vctrl dc = 0.3
tran 1n 400n
meas tran ipd_low avg i(vvcc) from=300n to=400n
let pd_low_ua = -1e6*ipd_low
print pd_low_ua
set low = "$&pd_low_ua"
alter vctrl dc = 2.1
tran 1n 400n
meas tran ipd_high avg i(vvcc) from=300n to=400n
let pd_high_ua = -1e6*ipd_high
print pd_high_ua
let pd_ua = $low
if pd_high_ua > pd_ua
  let pd_ua = pd_high_ua
end
print pd_ua
rusage totiter tranpoints
shell python3 $ROOT/scripts/cputime.py
.endc
.end
