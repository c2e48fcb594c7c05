SEMPER-DRIVE whole circuit from power-down to gain
.include harness.inc
.param prf_dbm=-18

* en is held low from the logic rail, then asserted at 2 ns with a 0.2 ns edge. The operating
* point is already the settled power-down state, so a longer wait before en adds only time steps.
* The gain is read from 100 to 110 ns after en, where the macro must have reached its final gain,
* and the run ends there.
vs src 0 dc 0 sin(0 {vsrc} {frf})
ven en_src 0 pwl(0 0 2n 0 2.2n {vlogic})
ren en_src en 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter vctrl dc = 2.1
* The step stays at 10 ps: at tt a 20 ps step moved the gain by -0.37 dB (cells of the second release).
tran 2p 112n 0 10p
let vd = v(out_p) - v(out_n)
wrdata system_out.txt vd
let source_amplitude = sqrt(8*50*1e-3*10^(-18/10))
echo $&source_amplitude > system_source.txt
rusage totiter tranpoints
shell python3 $ROOT/scripts/cputime.py
.endc
.end
