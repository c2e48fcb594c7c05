SEMPER-DRIVE wake-up from power-down at three control voltages
.include harness.inc
.param prf_dbm=-18

vs src 0 dc 0 sin(0 {vsrc} {frf})
ven en_src 0 pwl(0 0 2n 0 2.2n {vlogic})
ren en_src en 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The settled run starts from the operating point with en high and gives the final amplitude
* from its last 20 cycles, 2 ns after the tone starts. The wake run starts from the settled
* power-down operating point, so en rises at 2 ns, and it ends 105 ns after en, 5 ns past the
* limit. A run that is still outside the band at its end fails the measure. Keep the 10 ps step.
* At 20 ps the slow corner moved by 1.2 ns and lost the 4.5 dB peak at 0.3 V.
let logic = @vvlogic[dc]
set logic = "$&logic"
save v(out_p) v(out_n)
foreach vc 0.3 1.2 2.1
  alter vctrl dc = $vc
  alter @ven[pwl] = [ 0 $logic 1n $logic ]
  tran 2p 6n 0 10p
  let vd = v(out_p) - v(out_n)
  wrdata wake_ref_$vc vd
  alter @ven[pwl] = [ 0 0 2n 0 2.2n $logic ]
  tran 2p 107n 0 10p
  let vd = v(out_p) - v(out_n)
  wrdata wake_run_$vc vd
  rusage totiter tranpoints
end
shell python3 $ROOT/scripts/cputime.py
.endc
.end
