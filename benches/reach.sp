SEMPER-DRIVE trim reach, maximum gain at codes 0 and 31
.include harness.inc

vs src 0 dc 0 ac 1
ven en_src 0 dc {vlogic}
ren en_src en 1k

.control
set num_threads=1
let logic = @vvlogic[dc]
set logic = "$&logic"

* CODE 0
alter vtrim4 dc = 0
ac lin 1 5.2e9 5.2e9
let s21_code0_db = db(sqrt(2)*(v(out_p)-v(out_n)))
print s21_code0_db
let reach_low_db = 10.0 - s21_code0_db
print reach_low_db

* CODE 31
alter vtrim4 dc = $logic
alter vtrim3 dc = $logic
alter vtrim2 dc = $logic
alter vtrim1 dc = $logic
alter vtrim0 dc = $logic
ac lin 1 5.2e9 5.2e9
let s21_code31_db = db(sqrt(2)*(v(out_p)-v(out_n)))
print s21_code31_db
let reach_high_db = s21_code31_db - 10.0
print reach_high_db
rusage totiter tranpoints
shell python3 $ROOT/scripts/cputime.py
.endc
.end
