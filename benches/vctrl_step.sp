SEMPER-DRIVE gain settling after V_CTRL steps, run by make plot-step at typical; no row reads it
.include harness.inc
.param prf_dbm=-40

vs src 0 dc 0 sin(0 {vsrc} {frf})
ven en_src 0 dc {vlogic}
ren en_src en 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* STEPS THROUGH THE CONTROL RESISTOR
* En is high and the macro settled at 2.1 V from the start. V_CTRL falls to 0.3 V at 5 ns and
* rises back to 2.1 V at 105 ns, each edge 100 ps long. Each level is held long enough for its
* last 20 cycles to give the final amplitude.
alter @vctrl[pwl] = [ 0 2.1 5n 2.1 5.1n 0.3 105n 0.3 105.1n 2.1 ]
save v(out_p) v(out_n) v(v_ctrl)
tran 2p 185n 0 10p
rusage totiter
let vd = v(out_p) - v(out_n)
wrdata vctrl_step.txt vd v(v_ctrl)
.endc
.end
