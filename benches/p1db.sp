SEMPER-DRIVE output 1 dB compression at maximum gain
.include harness.inc

* Plain Newton never converges on the whole circuit, and gmin stepping starts from zero
* whatever it left, so the operating point goes straight to gmin stepping.
.options noopiter

vs src 0 dc 0 sin(0 1m {frf})
ven en_src 0 dc {vlogic}
ren en_src en 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter vctrl dc = 2.1

* INPUT SWEEP, -30 TO +2 DBM IN 1 DB STEPS
* Each point is a short transient from the operating point. The fundamental is taken over the
* last eight whole cycles, after the coupling networks have settled.
setplot const
let step = 0
while step < 33
  let amplitude = sqrt(8*50*1e-3*10^((step - 30)/10))
  set source = "$&amplitude"
  set index = "$&step"
  alter @vs[sin] = [ 0 $source 5.2e9 ]
  tran 2p 3.2n
  let vd = v(out_p) - v(out_n)
  let va = vd*0 + $source
  wrdata p1db_$index vd va
  setplot const
  let step = step + 1
end
.endc
.end
