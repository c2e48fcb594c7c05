SEMPER-DRIVE small-signal gain against V_CTRL at 5.2 GHz
.include harness.inc

vs src 0 dc 0 ac 1
ven en_src 0 dc {vlogic}
ren en_src en 1k

.control
set num_threads=1
* Only the ports are kept, and each point's plot is dropped, because the extracted netlist made
* the sweep's plots outgrow ngspice's data limit at the slow corner.
save v(out_p) v(out_n) v(rf_in)

* RETURN LOSS AND MAXIMUM GAIN
alter vctrl dc = 2.1
ac lin 1 5.2e9 5.2e9
let s21_max_db = db(sqrt(2)*(v(out_p)-v(out_n)))
let s11_db = db(2*v(rf_in)-1)
print s21_max_db s11_db

* COMMON-MODE MARGIN, LEAST OF THREE CONTROL VOLTAGES
setplot const
let cm_margin_db = 1000
foreach vc 0.3 1.2 2.1
  alter vctrl dc = $vc
  ac lin 1 5.2e9 5.2e9
  let margin = db(v(out_p)-v(out_n)) - db((v(out_p)+v(out_n))/2)
  set margin = "$&margin"
  echo common-mode margin at $vc V: $margin dB
  setplot const
  destroy all
  if $margin < cm_margin_db
    let cm_margin_db = $margin
  end
end
print cm_margin_db

* CONTROL SWEEP, 73 POINTS
* Counters live in the const plot, because every analysis opens a plot of its own.
echo vctrl s21 > ac_sweep.txt
setplot const
let point = 0
while point < 73
  let vc = 0.3 + point*0.025
  set control = "$&vc"
  alter vctrl dc = $control
  ac lin 1 5.2e9 5.2e9
  let gain = db(sqrt(2)*(v(out_p)-v(out_n)))
  echo $control $&gain >> ac_sweep.txt
  setplot const
  destroy all
  let point = point + 1
end
.endc
.end
