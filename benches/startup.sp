SEMPER-DRIVE bias start-up after a supply ramp
.include harness.inc

* vcc ramps from 0 in 1 us with en already high on the logic rail. The PTAT current is read
* as the drop across the core resistor. The run ends 0.5 us after the ramp, because the core
* has settled within 1e-5 of its final value 0.2 us after it at tt, and the 1 % band is read
* against the last point.
vs src 0 dc 0
ven en_src 0 dc {vlogic}
ren en_src en 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let supply = @vvcc[dc]
alter @vvcc[pwl] = [ 0 0 1u $&supply ]
tran 1n 1.5u
let probe = v(xdut.xbias.core_emitter)
wrdata startup.txt probe
rusage totiter tranpoints
shell python3 $ROOT/scripts/cputime.py
.endc
.end
