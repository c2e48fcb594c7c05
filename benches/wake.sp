SEMPER-DRIVE wake-up from power-down at three control voltages
.include harness.inc
.param prf_dbm=-18 en_at=20n

vs src 0 dc 0 sin(0 {vsrc} {frf})
ven en_src 0 pwl(0 0 {en_at} 0 '20n+0.2n' {vlogic})
ren en_src en 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The wake run lasts 280 ns after en, so that a slow corner still gives a figure.
* For each V_CTRL a settled run with en high throughout gives the final amplitude, then the
* wake run starts from power-down. The slowest tail settles at low gain, where the output is
* the small difference of two large currents.
let logic = @vvlogic[dc]
set logic = "$&logic"
foreach vc 0.3 1.2 2.1
  alter vctrl dc = $vc
  alter @ven[pwl] = [ 0 $logic 1n $logic ]
  tran 2p 30n 0 10p
  let vd = v(out_p) - v(out_n)
  wrdata wake_ref_$vc vd
  alter @ven[pwl] = [ 0 0 20n 0 20.2n $logic ]
  tran 2p 300n 0 10p
  let vd = v(out_p) - v(out_n)
  wrdata wake_run_$vc vd
end
.endc
.end
