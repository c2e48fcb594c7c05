SEMPER-DRIVE comparator offset, clocked bisection at the detector's level
.include ../cells/comparator.sp

* SUPPLIES, CAL AND STROBE
* The comparator has its own supply source so that its current can be read. The strobe is high
* for the last 8 ns of each 20 ns period, so the preamplifier (about 4 ns) settles to well under
* a bisection step before each decision.
vvcc vcc 0 dc {vdd}
vcmp vcc_cmp 0 dc {vdd}
vcal_h cal_h 0 dc {vdd}
vcal_hb cal_hb 0 dc 0
vclk_h clk_h 0 pulse(0 {vdd} 12n 0.2n 0.2n 7.6n 20n)
vclk_hb clk_hb 0 pulse({vdd} 0 12n 0.2n 0.2n 7.6n 20n)

* BIAS SINK
* A PTAT 10 uA into a copy of the bias block's sink mirror.
bsink vcc sink_gate i = 10u*(temper + 273.15)/300.15
xmsink sink_gate sink_gate 0 0 sg13_hv_nmos w=5.2u l=1u
xmcmp ip_cmp sink_gate 0 0 sg13_hv_nmos w=5u l=1u

* COMMON MODE
* A copy of the detector's replica side, whose level det reaches at the trim target: bases
* 80 mV under vcc and eight unit emitters on a 40 uA tail.
vbase vcc cm_base dc 80m
xqcm vcc cm_base cm 0 npn13G2 Nx=8
rcm cm 0 38k

* INPUTS
* det and ref each see the detector's output resistance (about 650 ohm) and hold capacitor.
vdiff diff 0 dc 0
bdet det_src 0 v = v(cm) + 0.5*v(diff)
bref ref_src 0 v = v(cm) - 0.5*v(diff)
rdet det_src det 650
rref ref_src ref 650
cdet det 0 1.2p
cref ref 0 1.2p

xdut det ref clk_h clk_hb cal_h cal_hb ip_cmp out vcc_cmp 0 comparator
cout out 0 20f

* Some samples stopped on a time step too small at the cascode HBT while the latch resolved a
* few microvolts (with trapezoidal or Gear integration, and with Nx=4 cascodes). A tighter
* relative tolerance clears them.
.option method=gear reltol=1e-4

.control
set num_threads=1
let period = 20n
let steps = 11

* STOPS
* The run pauses 1 ns after each strobe ends, while the hold latch keeps the decision, and the
* next input is set there. Three strobes after the search check the trip point.
let k = 1
while k <= steps + 2
  let stop_time = k*period + 1n
  stop when time = $&stop_time
  let k = k + 1
end
let end_time = (steps + 3)*period + 1n

* BISECTION
* det - ref goes down after a high decision and up after a low one, by 2 mV halving at every
* strobe, so after 11 strobes it is within 2 uV of the trip point over a +-4 mV range, ten
* times the offset sigma.
* A 0.5 ns step limit moves the trip point by under 10 uV against 0.1 ns, at half the CPU.
let vd = 0
let step = 2m
tran 0.5n $&end_time
let k = 1
while k <= steps
  let last = length(time) - 1
  let decision = v(out)[last]/@vcmp[dc]
  if decision > 0.9
    let vd = vd - step
  else
    if decision < 0.1
      let vd = vd + step
    else
      echo "error: no decision at strobe $&k"
      quit 1
    end
  end
  let step = step/2
  if k < steps
    alter vdiff dc = $&vd
    resume
  end
  let k = k + 1
end

* RANGE
let trip = vd
if abs(trip) > 3.99m
  echo "error: trip point outside the +-4 mV search"
  quit 1
end

* CHECK STROBES
* 0.5 mV above, below and again above the trip point (about a quarter of a trim step at the
* detector's 8.6 mV/dB) must decide high, low and high. The fall and the rise of out after the
* last two strobe edges are the decision times.
let vd = trip + 0.5m
alter vdiff dc = $&vd
resume
let last = length(time) - 1
let first_high = v(out)[last]/@vcmp[dc]
let vd = trip - 0.5m
alter vdiff dc = $&vd
resume
let last = length(time) - 1
let check_low = v(out)[last]/@vcmp[dc]
let vd = trip + 0.5m
alter vdiff dc = $&vd
resume
let last = length(time) - 1
let check_high = v(out)[last]/@vcmp[dc]
if first_high < 0.9 or check_low > 0.1 or check_high < 0.9
  echo "error: the check strobes do not decide high, low and high"
  quit 1
end

* FIGURES
let offset_mv = 1000*trip
print offset_mv
let half = @vcmp[dc]/2
let edge_low = (steps + 2)*period - 7.9n
let edge_high = (steps + 3)*period - 7.9n
meas tran decision_high_s trig at=$&edge_high targ v(out) val=$&half rise=1 td=$&edge_high
meas tran decision_low_s trig at=$&edge_low targ v(out) val=$&half fall=1 td=$&edge_low
let decision_ns = 1e9*max(decision_high_s, decision_low_s)
print decision_ns
let period_start = (steps + 1)*period + 1n
let period_end = (steps + 2)*period + 1n
meas tran supply_a avg i(vcmp) from=$&period_start to=$&period_end
let supply_ua = -1e6*supply_a
print supply_ua
wrdata comparator_offset_wave v(out) v(diff) v(det) v(ref) v(clk_h) v(xdut.pa) v(xdut.pb) v(xdut.oa) v(xdut.ob)
rusage totiter tranpoints
shell python3 $ROOT/scripts/cputime.py
.endc
.end
