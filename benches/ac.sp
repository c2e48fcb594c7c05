SEMPER-DRIVE small-signal gain against V_CTRL at 5.2 GHz
.include harness.inc

vs src 0 dc 0 ac 1
ven en_src 0 dc {vlogic}
ren en_src en 1k

.control
set num_threads=1

* CONDITIONS
* The DC sweep solves each V_CTRL once, cold at its first point and carried from point to point
* after that. Each AC point then starts Newton from every circuit node of its own sweep point,
* with the parked sensor HBTs off, and takes about 13 iterations instead of a cold solve.
dc vctrl 0.3 2.1 0.05
rusage totiter tranpoints
set filetype=ascii
write ac_points.raw
shell python3 $ROOT/scripts/nodeset.py raw run.sp ac_points.raw ac_point --off
destroy all

* CONTROL SWEEP, 37 POINTS
* Return loss and maximum gain come from the point at 2.1 V, and the common-mode margin is the
* least of the points at 0.3, 1.2 and 2.1 V. Only the ports are kept, and each point's plot is
* dropped, because the extracted netlist made the plots outgrow ngspice's data limit. Counters
* live in the const plot, because every analysis opens a plot of its own.
echo vctrl s21 > ac_sweep.txt
setplot const
let cm_margin_db = 1000
let seeded_iterations = 0
let point = 0
while point < 37
  let vc = 0.3 + point*0.05
  set control = "$&vc"
  set index = "$&point"
  source ac_point_$index
  alter vctrl dc = $control
  save v(out_p) v(out_n) v(rf_in)
  ac lin 1 5.2e9 5.2e9
  let gain = db(sqrt(2)*(v(out_p)-v(out_n)))
  echo $control $&gain >> ac_sweep.txt
  let s11 = db(2*v(rf_in)-1)
  let margin = db(v(out_p)-v(out_n)) - db((v(out_p)+v(out_n))/2)
  set gain = "$&gain"
  set s11 = "$&s11"
  set margin = "$&margin"
  rusage totiter tranpoints
  setplot const
  if point = 0 or point = 18 or point = 36
    echo common-mode margin at $control V: $margin dB
    if $margin < cm_margin_db
      let cm_margin_db = $margin
    end
  end
  if point = 36
    let s21_max_db = $gain
    let s11_db = $s11
    print s21_max_db s11_db
  end
  destroy all
  remcirc
  let point = point + 1
end
print cm_margin_db
shell python3 $ROOT/scripts/cputime.py
.endc
.end
