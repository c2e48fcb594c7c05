SEMPER-DRIVE trim reach and gain steps, maximum gain at every trim code
.include harness.inc

vs src 0 dc 0 ac 1
ven en_src 0 dc {vlogic}
ren en_src en 1k

* CODE FROM ONE SWEPT SOURCE
* One DC sweep of order from 0 to 31 visits every code in Gray order, so each point moves one bit
* and one level shifter, starting cold at code 16, the condition every other bench solves. Each
* bit source drives its pin through the harness's 1 kohm and gives no current at code 16, so the
* cold start sees exactly the harness. The half step keeps floor clear of a solved order a hair
* under an integer.
.func bit(x, w) {floor(x/w) - 2*floor(x/(2*w))}
.func gray(x, w) {bit(x, w) + bit(x, 2*w) - 2*bit(x, w)*bit(x, 2*w)}
vorder order 0 dc 0
bbit4 0 trim4 i = (bit(v(order) + 31.5, 16) - 1)*{vlogic}/1k
bbit3 0 trim3 i = gray(v(order) + 31.5, 8)*{vlogic}/1k
bbit2 0 trim2 i = gray(v(order) + 31.5, 4)*{vlogic}/1k
bbit1 0 trim1 i = gray(v(order) + 31.5, 2)*{vlogic}/1k
bbit0 0 trim0 i = gray(v(order) + 31.5, 1)*{vlogic}/1k

.control
set num_threads=1

* PARKED SENSOR HBTS
* With cal low these devices carry no current and cannot leave the junction start in plain
* Newton, so they start off for the cold solve.
alter @q.xdut.xdet.xq_vbe1.qnpn13g2[off] = 1
alter @q.xdut.xdet.xq_vbe2.qnpn13g2[off] = 1
alter @q.xdut.xdet.xq_vbe3.qnpn13g2[off] = 1
alter @q.xdut.xdet.xq_vbe4.qnpn13g2[off] = 1
alter @q.xdut.xdet.xq1_1.qnpn13g2[off] = 1
alter @q.xdut.xdet.xq1_2.qnpn13g2[off] = 1
alter @q.xdut.xdet.xq1_3.qnpn13g2[off] = 1
alter @q.xdut.xdet.xq1_4.qnpn13g2[off] = 1
alter @q.xdut.xdet.xq2_1.qnpn13g2[off] = 1
alter @q.xdut.xdet.xq2_2.qnpn13g2[off] = 1
alter @q.xdut.xdet.xq2_3.qnpn13g2[off] = 1
alter @q.xdut.xdet.xq2_4.qnpn13g2[off] = 1
alter @q.xdut.xdet.xq3_1.qnpn13g2[off] = 1
alter @q.xdut.xdet.xq3_2.qnpn13g2[off] = 1
alter @q.xdut.xdet.xq3_3.qnpn13g2[off] = 1
alter @q.xdut.xdet.xq3_4.qnpn13g2[off] = 1
alter @q.xdut.xdet.xq4_1.qnpn13g2[off] = 1
alter @q.xdut.xdet.xq4_2.qnpn13g2[off] = 1
alter @q.xdut.xdet.xq4_3.qnpn13g2[off] = 1
alter @q.xdut.xdet.xq4_4.qnpn13g2[off] = 1
alter @q.xdut.xcmp.xq1_1.qnpn13g2[off] = 1
alter @q.xdut.xcmp.xq1_2.qnpn13g2[off] = 1
alter @q.xdut.xcmp.xq1_3.qnpn13g2[off] = 1
alter @q.xdut.xcmp.xq1_4.qnpn13g2[off] = 1
alter @q.xdut.xcmp.xq1_5.qnpn13g2[off] = 1
alter @q.xdut.xcmp.xq1_6.qnpn13g2[off] = 1
alter @q.xdut.xcmp.xq1_7.qnpn13g2[off] = 1
alter @q.xdut.xcmp.xq1_8.qnpn13g2[off] = 1
alter @q.xdut.xcmp.xq1_9.qnpn13g2[off] = 1
alter @q.xdut.xcmp.xq1_10.qnpn13g2[off] = 1
alter @q.xdut.xcmp.xq1_11.qnpn13g2[off] = 1
alter @q.xdut.xcmp.xq1_12.qnpn13g2[off] = 1
alter @q.xdut.xcmp.xq1_13.qnpn13g2[off] = 1
alter @q.xdut.xcmp.xq1_14.qnpn13g2[off] = 1
alter @q.xdut.xcmp.xq1_15.qnpn13g2[off] = 1
alter @q.xdut.xcmp.xq1_16.qnpn13g2[off] = 1
alter @q.xdut.xcmp.xq2_1.qnpn13g2[off] = 1
alter @q.xdut.xcmp.xq2_2.qnpn13g2[off] = 1
alter @q.xdut.xcmp.xq2_3.qnpn13g2[off] = 1
alter @q.xdut.xcmp.xq2_4.qnpn13g2[off] = 1
alter @q.xdut.xcmp.xq2_5.qnpn13g2[off] = 1
alter @q.xdut.xcmp.xq2_6.qnpn13g2[off] = 1
alter @q.xdut.xcmp.xq2_7.qnpn13g2[off] = 1
alter @q.xdut.xcmp.xq2_8.qnpn13g2[off] = 1
alter @q.xdut.xcmp.xq2_9.qnpn13g2[off] = 1
alter @q.xdut.xcmp.xq2_10.qnpn13g2[off] = 1
alter @q.xdut.xcmp.xq2_11.qnpn13g2[off] = 1
alter @q.xdut.xcmp.xq2_12.qnpn13g2[off] = 1
alter @q.xdut.xcmp.xq2_13.qnpn13g2[off] = 1
alter @q.xdut.xcmp.xq2_14.qnpn13g2[off] = 1
alter @q.xdut.xcmp.xq2_15.qnpn13g2[off] = 1
alter @q.xdut.xcmp.xq2_16.qnpn13g2[off] = 1
alter @q.xdut.xcmp.xq3.qnpn13g2[off] = 1
alter @q.xdut.xcmp.xq4.qnpn13g2[off] = 1

* CONDITIONS
* The code of every sweep point is read back from the pins, and each AC point below starts
* Newton from its own sweep point.
dc vorder 0 31 1
rusage totiter tranpoints
set filetype=ascii
write reach_points.raw
shell python3 $ROOT/scripts/nodeset.py raw run.sp reach_points.raw reach_point --off
let half = @vvlogic[dc]/2
let codes = 16*(v(trim4) gt half) + 8*(v(trim3) gt half) + 4*(v(trim2) gt half) + 2*(v(trim1) gt half) + (v(trim0) gt half)
setplot const
let pointof = vector(32)*0 - 1
let point = 0
while point < 32
  let code = dc1.codes[point]
  let pointof[code] = point
  let point = point + 1
end
destroy all

* EVERY CODE, 32 POINTS
* Each point prints the Newton iterations of its own seeded solve.
echo code s21 > reach_codes.txt
setplot const
let code = 0
while code < 32
  let point = pointof[code]
  set index = "$&point"
  source reach_point_$index
  alter vorder dc = $index
  save v(out_p) v(out_n)
  ac lin 1 5.2e9 5.2e9
  let gain = db(sqrt(2)*(v(out_p)-v(out_n)))
  set gain = "$&gain"
  set current = "$&code"
  echo $current $gain >> reach_codes.txt
  rusage totiter
  setplot const
  if code = 0
    let s21_code0_db = $gain
  end
  if code = 16
    let s21_code16_db = $gain
  end
  if code = 31
    let s21_code31_db = $gain
  end
  destroy all
  remcirc
  let code = code + 1
end
let reach_low_db = 10.0 - s21_code0_db
let reach_high_db = s21_code31_db - 10.0
print s21_code0_db s21_code16_db s21_code31_db reach_low_db reach_high_db
rusage totiter tranpoints
shell python3 $ROOT/scripts/cputime.py
.endc
.end
