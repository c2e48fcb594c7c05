SEMPER-DRIVE gain-control range, two AC points
.include harness.inc

vs src 0 dc 0 ac 1
ven en_src 0 dc {vlogic}
ren en_src en 1k

.control
set num_threads=1
alter vctrl dc = 2.1
ac lin 1 5.2e9 5.2e9
let top = db(sqrt(2)*(v(out_p)-v(out_n)))
set top = "$&top"
alter vctrl dc = 0.3
ac lin 1 5.2e9 5.2e9
let bottom = db(sqrt(2)*(v(out_p)-v(out_n)))
let gcr_db = $top - bottom
print gcr_db
rusage totiter tranpoints
shell python3 $ROOT/scripts/cputime.py
.endc
.end
