SEMPER-DRIVE operating point over the whole V_CTRL range, one DC sweep
.include harness.inc

vs src 0 dc 0
ven en_src 0 dc {vlogic}
ren en_src en 1k

.control
set num_threads=1

* PARKED SENSOR HBTS
* With cal low these Nx=1 and Nx=2 devices carry no current and cannot leave the junction start
* in plain Newton, so they start off. The flag is released wherever a device conducts.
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

* SWEEP, 0 V TO VCC IN 50 MV STEPS
* The transient operating point is turned off, so a point that plain Newton and gmin or source
* stepping cannot solve ends the sweep and shows as lost instead of being filled in by a
* transient that leaves the zero-current lines at the wrong level. The last point is the last
* whole step under vcc (2.35 V at 2.375 V).
optran 1 1 1 0 1u 0
save v(v_ctrl) v(xdut.ir_b) v(xdut.xgain.pair_e) v(xdut.xgain.rem) v(xdut.xgain.pc)
let supply = @vvcc[dc]
set supply = "$&supply"
dc vctrl 0 $supply 0.05
rusage totiter tranpoints
shell python3 $ROOT/scripts/cputime.py

let vce_xqb = v(xdut.ir_b) - v(xdut.xgain.pair_e)
wrdata vsweep.txt vce_xqb v(xdut.xgain.rem) v(xdut.xgain.pc)
let points_solved = length(v(v_ctrl))
let points_expected = floor(supply/0.05 + 1e-6) + 1
let points_lost = points_expected - points_solved
let xqb_vce_min_v = vecmin(vce_xqb)
print points_solved points_expected points_lost xqb_vce_min_v
.endc
.end
