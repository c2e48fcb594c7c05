SEMPER-DRIVE wake-up after a packet gap at V_CTRL = 0.3 V
.include harness.inc
.param prf_dbm=-25 vctrl=0.3

vs src 0 dc 0 sin(0 {vsrc} {frf})
ven en_src 0 pwl(0 0 2n 0 2.2n {vlogic})
ren en_src en 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* CODES
* Code 23 stands in for the code that a 27 C trim leaves in a slow part at 2.375 V, until
* trim_sar can give it.
let logic = @vvlogic[dc]
set logic = "$&logic"
let tone = @vs[sin]
let amplitude = tone[1]
set amplitude = "$&amplitude"
set codes = ( 23 16 )
save v(out_p) v(out_n)

* SETTLED RUN AND THE GAP
* The settled run gives the final amplitude, as in the wake bench. The gap run starts from the
* same enabled operating point, drops en at 2 ns and holds it low for 2 us. The macro passes no
* signal in power-down, so the gap runs without the tone at a coarse step, and wrnodev keeps its
* last point for the wake run.
foreach code $codes
  let code = $code
  foreach bit 0 1 2 3 4
    let level = $logic*(floor(code/2^$bit) - 2*floor(code/2^($bit+1)))
    set level = "$&level"
    alter vtrim$bit dc = $level
  end
  alter @vs[sin] = [ 0 $amplitude 5.2e9 ]
  alter @ven[pwl] = [ 0 $logic 1n $logic ]
  tran 2p 6n 0 10p
  let vd = v(out_p) - v(out_n)
  wrdata wgap_ref_$code vd
  alter @vs[sin] = [ 0 0 5.2e9 ]
  alter @ven[pwl] = [ 0 $logic 2n $logic 2.2n 0 ]
  tran 1n 2002.2n 0 1n
  wrnodev gap_ic_$code
  shell python3 $ROOT/scripts/nodeset.py state run.sp gap_ic_$code gap_stage_$code
  rusage totiter tranpoints
end

* WAKE RUNS
* Each starts where its gap ended, with the tone on and en rising at 2 ns as in the wake bench,
* and runs 255 ns past en, because the canceller line once sagged out of the band 125 to 195 ns
* after en. The .ic lines continue the gap's own last point, not a seed from another state: at
* the handover en is low, the code and V_CTRL are those of the gap, and the tone starts at zero
* phase. A sourced circuit starts from its netlist values, so the code is set again.
foreach code $codes
  source gap_stage_$code
  let code = $code
  foreach bit 0 1 2 3 4
    let level = $logic*(floor(code/2^$bit) - 2*floor(code/2^($bit+1)))
    set level = "$&level"
    alter vtrim$bit dc = $level
  end
  save v(out_p) v(out_n)
  tran 2p 257.2n 0 10p
  let vd = v(out_p) - v(out_n)
  wrdata wgap_run_$code vd
  rusage totiter tranpoints
end
shell python3 $ROOT/scripts/cputime.py
.endc
.end
