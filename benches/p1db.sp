SEMPER-DRIVE output 1 dB compression at maximum gain
.include harness.inc

vs src 0 dc 0 sin(0 1m {frf})
ven en_src 0 dc {vlogic}
ren en_src en 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter vctrl dc = 2.1

* CONDITION
* The tone is zero at the operating point whatever its amplitude, so every point of the sweep
* shares one. It is solved once, and each transient starts Newton from its circuit nodes with the
* parked sensor HBTs off.
op
rusage totiter tranpoints
wrnodev op_p1db.ic
shell python3 $ROOT/scripts/nodeset.py ic run.sp op_p1db.ic seeded_p1db.sp --off
destroy all
source seeded_p1db.sp
alter vctrl dc = 2.1

* INPUT SWEEP, -30 DBM, THEN FROM -20 DBM UP IN 1 DB STEPS
* Each point is a short transient from the operating point. The fundamental is taken over the
* last six whole cycles, after the coupling networks have settled. The points from -29 to -21 dBm,
* 10 dB or more under compression, are left out, and the sweep stops at the first point whose gain
* lies 1.5 dB under the gain at -30 dBm.
* rfmeas.py reads compression from the first point past 1 dB and fails if the sweep never
* reaches it. The step is at most 10 ps: at the slow corner and 85 C a 2 ps step gave -1.759 dBm
* in 365 CPU-s and 10 ps gave -1.839 dBm in 112 CPU-s, within the figure's 0.1 dB.
setplot const
let step = 0
let small_gain = 0
let sweeping = 1
while sweeping > 0
  let amplitude = sqrt(8*50*1e-3*10^((step - 30)/10))
  set source = "$&amplitude"
  set index = "$&step"
  alter @vs[sin] = [ 0 $source 5.2e9 ]
  tran 2p 3.2n 0 10p
  let vd = v(out_p) - v(out_n)
  let va = vd*0 + $source
  wrdata p1db_$index vd va
  let in_phase = vd*cos(2*pi*5.2e9*time)
  let quadrature = vd*sin(2*pi*5.2e9*time)
  meas tran sweep_cos integ in_phase from=2n to=3.153846n
  meas tran sweep_sin integ quadrature from=2n to=3.153846n
  let gain = db(2*sqrt(sweep_cos^2 + sweep_sin^2)/1.153846e-9/$source)
  set gain = "$&gain"
  setplot const
  if step = 0
    let small_gain = $gain
    let step = 10
  else
    if small_gain - $gain > 1.5
      let sweeping = 0
    end
    let step = step + 1
  end
  if step > 32
    let sweeping = 0
  end
end
rusage totiter tranpoints
shell python3 $ROOT/scripts/cputime.py
.endc
.end
