SEMPER-DRIVE trim reach and gain steps, maximum gain at the codes where parts land
.include harness.inc

vs src 0 dc 0 ac 1
ven en_src 0 dc {vlogic}
ren en_src en 1k

* CODE STAIRCASE
* order steps from 0 to 31 every 10 ns and the bit sources visit every code in Gray order, so
* each step moves one bit and one level shifter, starting at code 16, the condition every other
* bench solves. Each bit source drives its pin through the harness's 1 kohm and gives no current
* at code 16, so the first operating point sees exactly the harness. A bit ramps with order
* between plateaus, because a level shifter flipped inside one DC point sent Newton into gmin
* stepping at most codes.
.func bit(n, w) {floor(n/w) - 2*floor(n/(2*w))}
.func gray(n, w) {bit(n, w) + bit(n, 2*w) - 2*bit(n, w)*bit(n, 2*w)}
.func rampbit(x, w) {bit(floor(x), w) + (bit(floor(x) + 1, w) - bit(floor(x), w))*(x - floor(x))}
.func rampgray(x, w) {gray(floor(x), w) + (gray(floor(x) + 1, w) - gray(floor(x), w))*(x - floor(x))}
vorder order 0 dc 0 pwl(
+ 0 0  10n 0  11n 1  20n 1  21n 2  30n 2  31n 3  40n 3
+ 41n 4  50n 4  51n 5  60n 5  61n 6  70n 6  71n 7  80n 7
+ 81n 8  90n 8  91n 9  100n 9  101n 10  110n 10  111n 11  120n 11
+ 121n 12  130n 12  131n 13  140n 13  141n 14  150n 14  151n 15  160n 15
+ 161n 16  170n 16  171n 17  180n 17  181n 18  190n 18  191n 19  200n 19
+ 201n 20  210n 20  211n 21  220n 21  221n 22  230n 22  231n 23  240n 23
+ 241n 24  250n 24  251n 25  260n 25  261n 26  270n 26  271n 27  280n 27
+ 281n 28  290n 28  291n 29  300n 29  301n 30  310n 30  311n 31)
bbit4 0 trim4 i = (rampbit(v(order) + 31, 16) - 1)*{vlogic}/1k
bbit3 0 trim3 i = rampgray(v(order) + 31, 8)*{vlogic}/1k
bbit2 0 trim2 i = rampgray(v(order) + 31, 4)*{vlogic}/1k
bbit1 0 trim1 i = rampgray(v(order) + 31, 2)*{vlogic}/1k
bbit0 0 trim0 i = rampgray(v(order) + 31, 1)*{vlogic}/1k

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

* EVERY CODE SETTLED
* The transient is the run's only cold solve. The end of each 10 ns plateau, where the tail lines
* have settled, seeds the AC point of that code. Its loose truncation halves the time steps and
* still leaves each seeded solve under 40 iterations, but a reltol of 0.01 sent most seeded
* solves at the fast corner into gmin stepping. Point K of the resampled plot is the end of
* order K - 1, and point 0 is the operating point at code 16.
option trtol=50
tran 10n 320n 0 5n
option trtol=7
rusage totiter tranpoints
linearize
set filetype=ascii
write reach_points.raw
shell python3 $ROOT/scripts/nodeset.py raw run.sp reach_points.raw reach_point --off
let half = @vvlogic[dc]/2
let codes = 16*(v(trim4) gt half) + 8*(v(trim3) gt half) + 4*(v(trim2) gt half) + 2*(v(trim1) gt half) + (v(trim0) gt half)
let orders = floor(v(order) + 0.5)
setplot const
let pointof = vector(32)*0 - 1
let orderof = vector(32)*0
let point = 1
while point < 33
  let code = tran2.codes[point]
  let pointof[code] = point
  let orderof[code] = tran2.orders[point]
  let point = point + 1
end
destroy all

* CODES SOLVED
* Codes 0, 31 and 16 first. A part of this process and supply can land on every code whose S21
* lies within 0.5 dB of 10.0 dB, so the codes from the last one at or under 9.5 dB (or code 0)
* to the first one at or over 10.5 dB (or code 31) are solved, starting from a guess by linear
* interpolation and widened until both ends hold. The post script takes step_max_db over the
* steps between these codes.
echo code s21 > reach_codes.txt
let gains = vector(32)*0
let known = vector(32)*0
let first = vector(3)
let first[0] = 0
let first[1] = 31
let first[2] = 16
let solved = 0
let low = 0
let high = 0
let next = 0
while next >= 0
  let point = pointof[next]
  let order = orderof[next]
  set index = "$&point"
  set value = "$&order"
  source reach_point_$index
  alter vorder dc = $value
  save v(out_p) v(out_n)
  ac lin 1 5.2e9 5.2e9
  let gain = db(sqrt(2)*(v(out_p)-v(out_n)))
  set gain = "$&gain"
  rusage totiter
  setplot const
  destroy all
  remcirc
  let gains[next] = $gain
  let known[next] = 1
  set current = "$&next"
  echo $current $gain >> reach_codes.txt
  let solved = solved + 1

  * next code
  if solved < 3
    let next = first[solved]
  else
    if solved = 3
      if 9.5 < gains[16]
        let low = floor(16*(9.5 - gains[0])/(gains[16] - gains[0]))
      else
        let low = floor(16 + 15*(9.5 - gains[16])/(gains[31] - gains[16]))
      end
      if 10.5 < gains[16]
        let high = ceil(16*(10.5 - gains[0])/(gains[16] - gains[0]))
      else
        let high = ceil(16 + 15*(10.5 - gains[16])/(gains[31] - gains[16]))
      end
      let low = 0 + (low gt 0)*(low - 0)
      let low = 31 - (low lt 31)*(31 - low)
      let high = 0 + (high gt 0)*(high - 0)
      let high = 31 - (high lt 31)*(31 - high)
    end
    let next = -1
    let deciding = 1
    while deciding
      let code = low
      while code <= high and known[code]
        let code = code + 1
      end
      if code <= high
        let next = code
        let deciding = 0
      else
        if low > 0 and gains[low] > 9.5
          let low = low - 1
        else
          if high < 31 and gains[high] < 10.5
            let high = high + 1
          else
            let deciding = 0
          end
        end
      end
    end
  end
end

let s21_code0_db = gains[0]
let s21_code16_db = gains[16]
let s21_code31_db = gains[31]
let reach_low_db = 10.0 - s21_code0_db
let reach_high_db = s21_code31_db - 10.0
print s21_code0_db s21_code16_db s21_code31_db reach_low_db reach_high_db solved
shell python3 $ROOT/scripts/cputime.py
.endc
