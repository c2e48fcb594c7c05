SEMPER-DRIVE noise figure at maximum gain
.include harness.inc

vs src 0 dc 0 ac 1
ven en_src 0 dc {vlogic}
ren en_src en 1k

.control
set num_threads=1

* The source resistor and the load are noiseless, so inoise is the macro's own noise at the source.
* The figure takes the standard 290 K source.
alter vctrl dc = 2.1
noise v(out_p,out_n) vs lin 1 5.2e9 5.2e9
setplot noise1
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
print nf_db
rusage totiter tranpoints
shell python3 $ROOT/scripts/cputime.py
.endc
.end
