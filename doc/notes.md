# Design notes

Each design failure met on the way to the first cut, with its cause and fix. Figures come from
block decks run at the three CI corners outside the project's benches (they are not kept),
unless a bench is named.

## bias

- The first line regulator had a PMOS input pair driving a PMOS pass device. The input device sat
  near triode because the drive node was close to the pair's common node, which gave 18 to 39 mV
  of offset at the fast corner. We moved to an NMOS input pair, fed from references raised to
  1.2 to 1.3 V by V_BE multipliers.
- A PMOS source-follower level shift for the references lost v_cas regulation at the slow
  corner, because body effect (bulk on vcc) made the shift 1.2 to 1.3 V. It was dropped.
- Pulling the regulator drive node to vcc in power-down opened a path through the amplifier pair
  that drew 146 uA. The mirror path is now switched off, and the NMOS-input amplifier loses its
  tail current in power-down.
- A plain "V_BE plus PTAT drop" line tracked the RF devices' V_BE with 0.2 V of error over
  -40 to 85 C. A V_BE multiplier whose gain is set together with the PTAT step now holds
  v_cas - 2 V_BE at 0.250 to 0.251 V over that range.
- An 8 um pass device ran in triode and gave 177 ohm of output resistance. A 40 um device with
  RC compensation on the drive node gives 17 to 26 ohm with no peaking.
- With a vcc ramp at the slow corner the PTAT core stuck at zero current. The start-up stop device
  watched the cascode gate, which sat at 1.2 V with almost no current. The stop device is now
  driven by a copy of the core current.
- The currents took 190 ns to wake, because the core's 40 uA had to slew about 1.5 pF of mirror
  gates. The core now runs at about 58 uA with a 40 uA turn-around, which gives 43 to 71 ns.
- A 0.5 um tail-feed device gave a 28 % ratio error and 3.5 % spread across corners. It is now
  0.7 um long with its width trimmed.
- After enable the lines first drooped to about 0.8 V, because the filter and compensation
  capacitors started from gnd or vcc. The parking string now presets them in power-down, through
  series gates that keep the power-down current at zero.
- The v_ce parking ratio came out at 0.367 against 0.40, because the parasitic capacitance to
  gnd had been underestimated. Larger capacitors to vcc (8 pF) and gnd (5.6 pF) fixed it.
- The NMOS current sinks read 4 % high from their higher drain voltage. The reference devices
  were widened by 4 %.

## gain_ctrl and trim_dac

- At low V_CTRL the exponential pair's common mode collapsed (emitters at 0.03 V, xqa VCE 1.85 V
  at the slow corner), because the scaler current flowed into the 24 kohm source resistance of
  the knee divider. Raising the scaler resistance (about 7 kohm of rsil) and stiffening the
  divider cut the shift to 0.12 V per volt of V_CTRL.
- An HBT follower in the reference loop reached 2.03 V collector to emitter at enable, because
  its PMOS-diode collector supply floated up while the follower was still off. It is now an NMOS
  source follower.
- The canceller path ran 6.7 % high and then 1.6 % low, because the mirror outputs sat at other
  drain voltages than their diodes. An NMOS cascode gated from ir_b and a PMOS cascode gated
  from the pair emitters leave about 0.8 %.
- it20 and ir_b split by 0.76 % for the same reason. A PMOS cascode on it20 with its gate on gnd
  fixed it.
- The knee sat 50 mV low from the on-resistance of a 4 um divider switch. The switch is now 40 um.
- The reference loop had only 25 to 52 degrees of phase margin. A series resistor on the
  compensation capacitor adds a zero. The margin is now 73 to 86 degrees in the block deck, and
  66.4 to 71.6 degrees in the stab bench with the whole circuit.
- The control sweep failed with NaN near the clamp, where xqb saturates by design and its
  self-heating node diverged. Both pair devices now have selft=0, since turning it off in xqb
  alone left a 2.6 mV pair offset that pulled the clamp in to e = 0.9. Each dissipates under
  70 uW.
- Enable kicked the DAC's reference node to -0.9 V and gave a 30 mA spike of I_M, because the
  it20 line, parked at vcc, coupled through its cascode gate. it20 and ir_a are now parked low
  and the cascode gate sits on gnd.
- 0.36 mA of I_C remained above the knee because vb_c had no discharge path once its reference
  went to zero. Equal 83 kohm bleeds on vb_m and vb_c fixed it.
- Start-up of the tail references took 110 to 140 ns through slow gate lines and a 2 pF
  compensation capacitor. Shorter devices, a smaller capacitor and a faster code mirror bring it
  to 51 to 84 ns.

## Tails and the cancellation floor

- With HBT tails (4 x Nx=10 against an Nx=2 reference) the gcr bench gave 15.4 to 40 dB over 30
  mismatch samples at tt, 8 of them under 20 dB. The kit's mismatch model draws each HBT
  instance's area with 10 % sigma whatever its size, so a one-instance reference sets the tail
  current to about 10 %, and I_M - I_C at minimum gain moved by 5 % of I_T. The tails and their
  references are now sg13_hv NMOS units (160/1.4 um), 20 in each tail and one in each reference.
- The same samples still reached 20.7 dB at worst. The remainder mirror in gain_ctrl (one
  10/2 um NMOS unit) and the single-instance exponential pair were the next terms. The mirror
  units are now 20/4 um and the pair has four instances a side, which gave 22.8 to 23.5 dB as the
  worst of 30 samples at each corner (gcr bench, schematic). The mirror units and the tails were later cut back for
  wake-up (see below), and the cells as they stand give 22.9 to 23.1 dB as the worst sample at
  each corner.
- Some mismatch samples lost their operating point, always with the PTAT core's xq_unit as the
  failing device and its thermal node at NaN. A tighter reltol rescued some samples and broke
  others. Self-heating is now off in the nine core HBTs, which carry 58 uA and warm by well
  under 1 K, and every failing sample converges at the default tolerance.
- it20 reached the main reference through a 20 um pass switch that throttled it at 2.375 V and
  85 C, where its source sits 0.96 V above gnd. I_M fell to 12 mA at the slow corner and the
  p1db bench gave -6.3 dBm. An 80 um switch gives 21 mA there.

## Level shifters, detector and comparator

- level_up took 3.2 ns at the slow corner because the 1.2 V inverter was too weak and the output
  stage loaded the latch. A larger inverter and tapered buffers bring it to 1.76 ns.
- level_up's output rose with vcc at power-up, because it was taken through an odd chain from
  the latch. It now comes from the other latch node through two inverters.
- With vlogic absent the latch settled with both nodes high, because the keeper released too
  early. The keeper is now gated by the latch node itself.
- On slow vcc ramps at the slow corner the output glitched to 2.1 V by capacitive coupling. A
  gate capacitor from vcc on the latch node and a stronger pull-up fixed it.
- level_down took 2.4 ns at the slow corner, because the thick-oxide devices have little
  overdrive at 1.08 V. Larger devices give 1.24 ns.
- The detector's first cut switched its collector rail and grounded it in standby. The
  AC-coupled bases and the hold capacitor lagged the rail, which gave 2.1 V collector to emitter
  at enable. Everything now parks at vcc, and the ip_det path and the tails are switched instead.
- The comparator's input pair saw 1.56 to 1.71 V at enable because its collectors were parked at
  vcc. The tail, collectors and cascode base now park at det.
- The comparator's cascode saw 1.79 V at disable from latch precharge kickback. A faster tail
  shutdown, a slower cascode park and 150 fF on the preamplifier outputs fixed it.
- An Nx=8 comparator pair gave 5 mV of offset sigma, again from the size-independent HBT area
  mismatch. 16 instances a side and a larger latch give about 1.3 mV (10 seeds at tt), which is
  still above the 0.5 mV that the trim budget assumes. This stays open with the trim rows.
- The first comparator decision after enable was wrong at the slow corner, because the tail
  mirror gate took 38 ns to charge. Shorter mirror devices and twice the reference current
  fixed it.

## Wake-up against the cancellation floor

- With the long MOS tail units (160/1.4 um) and 20/4 um remainder mirrors, the wake bench at
  V_CTRL = 0.3 V showed full gain for 60 ns after the main tail came up, because the canceller
  reference arrives through a chain of slews (DAC summing node, remainder line, PMOS feed, tail
  gate line), and the run still sat 6.5 dB high at 130 ns after en. The larger gates had slowed
  the remainder line and the tail gate lines several times over. The tail units are now
  112/1.0 um and the remainder units 14/2.8 um, a middle ground between matching and speed.
  The wake bench then gave 108.5 ns at tt, 138.3 ns at slow and 96.0 ns at fast, and the row
  stays open. This is the first recorded attempt on it.
- In a block deck of trim_dac and gain_ctrl alone at tt (ideal ip_dac step, real tails), the
  output at V_CTRL = 0.3 V needed 95 ns to come within 0.5 dB. Capacitive kicks from en onto
  the DAC summing node, the remainder line, the PMOS feed and both tail lines (ideal capacitors)
  put each node near its final level at the edge, but the settling only fell to 84 ns, because
  the remainder line then creeps the last 0.2 V. The kicks were not kept.

## Benches

- The first ac sweep lost its loop counter after the first point, because every ngspice analysis
  opens a plot of its own and a vector made by let lives in the plot that was current. Counters
  now live in the const plot and values that must outlive an analysis are copied into set
  variables. The gcr, p1db, wake and supply decks had the same fault and the same fix.
- wrdata took a file name such as p1db_$index.txt as the variable index.txt. The data files now
  carry no extension.
- ngspice went on after a dropped card or a missing vector with only a warning, so a command bench
  could have read a half-run deck. run_deck now fails on those warnings too, and a unit test
  feeds it a broken deck.

## Second release: balun, parking and trim reach

- At V_CTRL = 0.3 V the output common mode stood 0.7 dB over the differential output at tt
  (block deck of the whole macro at 5.2 GHz). The main and canceller pairs pass their bases'
  common mode to the output in full, because their MOS tails are an AC ground at 5.2 GHz, and the
  balun put out its common mode only 12 dB under its differential output. The balun tail's 16
  emitters were most of that: with four emitters at 1 mA each (fed 4:1 from a 1 mA reference) the
  balun's balance rose to 30 dB and cm_margin_db to 17.7 dB at tt and 15.7 dB at the fast corner
  (ac bench). A 50 ohm resistor in series with the tail gave only 4 dB.
- Tying the balun tail node to the parked v_ce line (0.4 vcc) in power-down forward-biased the
  balun pair from its bases at 0.65 vcc, and the pair's current pulled the whole parking string
  up (v_ce at 1.38 V instead of 1.05 V, fast corner, DC power-down). The tail is now tied to v_bal,
  and v_bal parks at 0.5 vcc, so the pair sits at zero V_BE.
- From the settled power-down state the balun collectors waited at 2.46 V, because the load diode
  drops only 0.16 V at nanoamps, while the tail pulled the emitters to 0.59 V at enable: 1.87 V
  across the balun pair at the fast corner (stress bench, settled case). The diode's base is now
  switched, and in power-down the load node is held on the parked v_cas line.
- With the load node on v_cas, v_cas followed a 1 us supply ramp at 0.68 vcc instead of 0.72, and
  the main cascode saw 1.52 V at the next enable. The capacitor from v_cas to vcc grew from 27 pF
  to 36.8 pF (five MIMs, each within the 75 x 75 um limit), which gave 1.39 V.
- v_ce still follows a supply ramp at about 0.62 vcc rather than 0.40 vcc, because the 5 pF
  couplings from the balun outputs pull it up, and it reaches 0.40 vcc only after several
  microseconds. No HBT exceeds its limit from that state. It is not mended yet.
- The stress bench's ramp case raised en at 1.2 us, before the balun tail node had drifted, so it
  could not see the power-down state. The bench now has a case from the DC power-down operating
  point, and the two ramps run at a 0.5 to 1 ns step without the tone, which cut its cost from
  about 7 to 2 CPU-minutes a corner. The stress decks use method=gear, because the enable edge
  from the ramp stopped with 'timestep too small' in the PTAT core.
- KLU cut the cost of each AC point by about 40 %, but lost the operating point in 6 of 30
  mismatch samples of the gcr bench at tt, and at the top of the ac sweep at the fast corner. Every
  AC bench uses the default solver again.
- The trim DAC could not bracket the target: at 27 C the slow process sits 1.6 dB under tt at
  code 16, and at 2.375 V its gain rises little above code 16, because the pairs run out of
  headroom. Code 31 reached only 9.5 dB there (reach bench). The DAC now scales I_T by
  (20 + code)/36 and the balun loads stay at 40 ohm, which leaves 0.80 dB (fast, 2.625 V, code 0)
  and 0.89 dB (slow, 2.375 V, code 31) beyond the 0.5 dB that the reach rows ask. S21 at code 16
  is therefore about 1.3 dB over the target at tt, and the search takes it down.
- The detector threshold was set for 100.6 mV a side, 1 dB over the -8 dBm target. In a
  transient of the whole macro at tt, det - ref moved 0.37 mV per mV of output amplitude and read
  -11.9 mV at 89.9 mV a side, so xrth went from 9.8 um to 7.5 um (10 uA through 520 ohm/um). The
  sensor bench then gave cmp_out low at 0.5 dB under the target and high at 0.5 dB over it (tt).
- The stress bench's last CI run named a main cascode device, but the settled case put its
  1.5046 V (tt) and 1.5026 V (slow) on the balun tail devices xqt1 and xqt2, 60 ns after
  disable (stress bench, extracted core, schematic balun). The tail node was tied to v_bal, which
  stays at its working level (1.48 V at tt, 1.54 V at slow) for microseconds after disable,
  because the only path to its park level is the 1.35 Mohm string. The tone, which runs on after
  disable, added about 30 mV. A tap of its own on the string at 0.45 vcc did not help, because
  the parked lines drag every tap along through their switches, and the tap rose from 1.12 V to
  1.47 V within 40 ns (tt, settled case). The tail is now pulled down through a switched 4 Mohm
  rhigh resistor, so the pair runs as a follower and the tail sits one small-current V_BE under
  v_bal (0.98 V at tt 60 ns after disable, 0.53 to 0.83 V in DC power-down).
- At disable the balun's load switches closed at the en edge while its tail still carried 4 mA,
  so cm fell from 1.65 V to 1.15 V and the balun drew its tail current from v_cas (tt, settled
  case). A ratioed NOR of en_h and the tail base line now drives the load, diode and tail
  switches. Its NMOS on vb_tail trips where an npn13G2 on the same base carries 1.0 to 1.7 % of
  its working current at tt, slow and fast (DC sweep of a 1 mA reference device), so the delay
  follows the tail at every corner. The switches change over about 6 ns after en falls.
- The plan asks the switches to open only after the tails are on. Releasing the loads on the
  sensed tail at enable too was tried, but at the fast corner the tail reaches full current
  within about 1 ns of the trip, and cm fell to 1.0 V with 1.61 V across the load diode
  (settled case). en_h releases the loads at once again, as before.
- The sink's 0.1 to 0.2 uA flows from v_cas through cm and lowered every parking level by about
  3 %. The string's top and middle resistors were re-cut so that v_bal and v_ce park at 0.49 to
  0.50 vcc and 0.40 vcc again.
- The main cascode saw 1.463 V at the slow corner when enabled 0.2 us after a supply ramp
  (ramp case), before and after the balun changes. v_cas waited at its ramp level of 0.73 vcc
  for about 100 ns after en, while it works at 0.86 vcc at -40 C, and the main tail already
  drew a little current. v_cas now parks at 0.75 vcc, both in DC (string taps) and after a ramp
  (a sixth up capacitor, 3.75 pF, 40.5 pF in all), which gave 1.4205 V in that case. The line
  then starts 0.17 V over its working level at the fast corner.
- The ramp case stopped with 'timestep too small' at the fast corner, 9.7 ns after en, with
  xq_unit of the PTAT core named while the core started. The core's nodes moved smoothly up to
  that point, and at reltol 5e-4 the same case ran through with smooth waveforms, so the fault
  is numerical. Only that case runs at 5e-4.
- v_ce still follows a supply ramp at 0.63 vcc (tt, 1 us ramp, en low). Without its up
  capacitor it came to 0.53 vcc, and with its down capacitor doubled as well to 0.43 vcc, but
  v_cas then fell from 0.73 to 0.67 vcc, because the balun outputs couple the two lines. Holding
  both would need about 10 pF more from v_cas to vcc, which slows the v_cas line at enable, so
  v_ce parking stays open. Since the balun tail no longer parks on a line, no HBT sees v_ce's
  level in power-down.
- With these changes the stress bench (extracted core) gave 1.3837 V at tt (balun pair, settled case),
  1.4316 V at slow (xqa1 of gain_ctrl, settled case, unchanged) and 1.4287 V at fast (main
  cascode at disable, settled case). The fast figure is set by vcc - v_cas plus the cascode's
  V_BE near 0.5 mA a side, which the main tail's collapse passes through within a few ns, and a
  slower collapse of vb_m in gain_ctrl is the remaining lever. The supply bench gave 2.45 uA in
  power-down at the fast corner and 85 C, and the ac bench at tt gave 9.87 dB of S21 and
  13.8 dB of cm_margin (schematic balun and bias, extracted core).
- The ramp case cost 74 s of CPU at tt at reltol 5e-4 against 66 s at the default. The three
  cases together took 7.5 to 8.6 minutes of wall time a corner on a shared machine, most of it
  in the settled case.
- With v_cas parked at 0.75 vcc and the new balun switches, the wake bench gave 154.6 ns at
  V_CTRL = 0.3 V and 119.6 ns at 1.2 V at the slow corner, and 76.2 ns and 44.0 ns at the fast
  corner (extracted core, each figure from the bench's own measure on that V_CTRL alone). The
  2.1 V runs did not finish within the bench's 30-minute limit on the shared machine, so these
  runs give no row value.

- With main_amp and canceller extracted, the slow part at 27 C and 2.375 V reached only 9.93 dB at
  code 31 (reach bench, reach_high -0.07 dB), because the extraction takes about 1.45 dB from
  S21. The balun loads went from 40 to 52 ohm. S21 rose by only about 0.8 dB at slow and 1.1 dB
  at fast, less than the load ratio, because the pair inputs load the balun outputs. The reach
  bench then gave reach_high 0.74 dB at slow and 2.375 V and reach_low 1.08 dB at fast and
  2.625 V, against 0.5 dB for both.
- The sensor rows failed at the slow corner (cmp_out high 0.5 dB under the target at -40 C) and
  at the fast corner (low 0.5 dB over it at 85 C). The plan took the threshold amplitude to depend
  only on resistor ratios, because the detector law and I_PTAT*R_th both scale with V_T. That
  makes a/V_T constant at the trip point, so the trip amplitude itself was PTAT. A detector block
  deck (ideal 5.2 GHz drive, R_th shorted) showed that the threshold has to be 50.7 mV at -40 C,
  44.8 mV at 27 C and 40.4 mV at 85 C for a trip at 89.9 mV a side, the same at ss and ff within
  0.2 mV, while the PTAT threshold tripped at about 69 mV a side at -40 C (-2.3 dB). The threshold
  current is now V_BE/R from a follower loop in the detector, with R of the same type as R_th. The
  block deck then gives a trip at 88.8 to 89.8 mV a side at tt (-40, 27 and 85 C), ss at -40 C and
  ff at 85 C. Its VCE stays near 1.1 V, and the base chain runs at 20 uA so it settles within
  about 80 ns of cal at the slow corner.
- With that threshold the sensor bench at slow still read cmp_out low 0.5 dB over the target. A
  rerun with the output saved showed the detector tripping at 89.1 mV a side as designed, but the
  output's fundamental 0.40 dB (under) and 0.49 dB (over) below the level set from the AC S21,
  because the pairs compress at -40 C. The bench now measures the output of a 4 ns run at each
  level and corrects the tone by the shortfall before the decision run. The shortfall was 0.22
  and 0.27 dB at tt, 0.40 and 0.49 dB at slow and 0.15 and 0.18 dB at fast, and the corrected
  output came within 0.05 dB of each level. With both changes the sensor bench gave cmp_out low
  and then high at tt, slow (decision at 100 ns) and fast (decision windows 35 to 50 and 95 to
  110 ns, level step at 50 ns), on the extracted core. The same compression enters the trim: the
  search trims the large-signal gain at -8 dBm, so small-signal S21 lands up to 0.5 dB above the
  target at the slow corner.

## Second release: loop stability

- The reference-loop margin was read by replacing xrloop with an ideal DC closure, which dropped
  the pole of xrloop with the xmf gate: 66.4 degrees at slow against 53.0 by double injection.
  Every loop is now cut at a gate by a 0 V source and a current source, with every device in
  place, and the loop gain comes from both injections.
- Voltage injection alone at the xmf gate read 84.8 degrees against 65.5 (tt, 0.3 V, code 0),
  because the follower's gate-source capacitance makes that point two-way.
- The loop decks lost their operating point with KLU at fast (2.1 V, code 0) and slow_hot
  (0.3 V, code 0). Exactly at the knee, where xqb saturates by design, no method converged (fast,
  -40 C, code 0), so the clamp case is taken 10 mV below the knee found by a DC sweep.
- The cascode line regulator's 20 kohm, 1 pF zero sat on its 8 to 9 MHz crossover and gave 44.1
  degrees at fast and -40 C. At 3 pF the zero moves to 2.6 MHz while the crossover stays, which
  gives 64.5 degrees there and 67.7 at tt. Its enable settling to 1 % fell from 77 ns to 32 ns.

## Second release: wake-up

- The first cut formed I_M as I_T less the canceller's remainder, so at V_CTRL = 0.3 V the main
  tail came up at once and the canceller tail arrived through its serial chain 60 to 100 ns
  later, with the output about 20 dB over its final value in between. I_T now reaches the main
  reference through a copy of the remainder fold and a PMOS mirror like the canceller's, so both
  tail lines pass the same stages, and capacitors from a local edge start each line near its
  threshold at enable. The remainder mirror now uses five 20/2 um units instead of ten 14/2.8 um.
- In the CI run of the second release (extracted main_amp and canceller) the wake bench gave
  91.3 ns at tt and 77.3 ns at fast at V_CTRL = 0.3 V, but 155 ns at the slow corner, worse than
  the first cut's 138 ns. The overshoot at 0.3 V is still 4 to 5 dB. The balun base line, now
  parked at 0.5 vcc, starts 0.42 V under its working level at the slow corner, which a review of
  the change estimated at about 18 ns more, and the bias lines settle in 77 to 193 ns to 1 %
  (block enable transient at tt, before the cascode regulator change), far beyond the 30 ns that
  the wake budget gives them. This is the second recorded attempt on the wake row.
- The wake bench cost about 18 CPU-minutes a corner in that run, 6 minutes for each V_CTRL,
  although its runs were cut to 6 ns settled and 190 ns after en.

- Third recorded attempt. We ran a block enable transient at the slow corner (whole macro with
  the schematic main_amp and canceller, a zero-volt source in each tail, no tone, 20 ps step)
  and followed I_M, I_C and every line against its operating point. The tail currents reached
  90 % only at 85 ns and then crept for another 150 ns. The cause was the core's mirror line,
  which carried 2.4 pF (about half of it the gate of the 1 mA balun tail feed) against 0.25 pF and
  0.2 mS at the core's own diode. With the filter shorted by the fast-start pulse the core had
  to charge all of it and settled with a time constant near 20 ns, so I_T reached the DAC only
  at 40 ns, the pulse (58 ns at slow) ended with the mirror line still 18 mV off, and the
  filtered references kept that error with their 100 ns time constant.
- The balun tail feed now has its own PMOS diode (five feed fingers, 2.5 % narrow) fed by five
  sink units, so the mirror line keeps about half its capacitance. In the same block transient
  the mirror line is within 1 % at 14 ns, I_T arrives at 20 ns and I_M - I_C at 0.3 V is within
  0.5 dB at 80 ns instead of 136 ns. The balun tail current moves by 1 % or less at every
  corner (operating point). The fast-start pulse itself works at slow (58 ns).
- Tried and dropped, all in the same block transient at slow: a 30 um capacitor kick on the
  mirror line (I_T at 20 ns, but 60 % over and a slow return, 120 ns) and a kick on loop_a (the
  canceller tail led by 3 ns, a 15.7 dB inverted peak at 0.3 V).
- What is left at slow, 0.3 V, is the converter chain after I_T arrives at 20 ns. loop_a slews
  until 45 ns, and vb_m is still 5.4 mV low at 60 ns and 1.7 mV low at 70 ns, which is 6 % and
  2 % of I_M (block transient). The main and canceller bases lag too. v_ce parks 0.41 V under
  its working level, the balun's cm node falls by about 0.2 V when the balun tail turns on, and
  both reach the bases through their 5 pF couplings and 2 kohm feeds, so the pair emitters are
  180 mV low at 60 ns. Holding cm at its working level in power-down (a scratch divider in the
  same block transient) halved that emitter error but left the 0.5 dB time at 80.6 ns, so the
  tail reference lines, not the bases, set it. A v_ce kick of 32 or 45 um gave nothing either,
  because its charge shares into the bases behind 2 kohm.
- At 2.1 V the rem and pc kicks leave rem near 0.7 V, which only subthreshold current
  discharges, so the canceller tail carries 1.5 mA at 50 ns and 0.44 mA at 80 ns (block, slow).
  Dropping the pc and pm kicks and halving the area of the rem, full and vb kicks cut the slow
  corner at 2.1 V from 84.6 to 64.6 ns (wake bench deck, extracted), but raised 0.3 V from 80.6
  to 82.1 ns and its overshoot from 7.3 to 11.5 dB. We kept the kicks as they are.
- The wake bench now ends 130 ns after en. A run that settles within that window gives the
  same figure, and one that does not fails the measure. The step stays at 10 ps. With 20 ps the
  slow corner at 0.3 V (second-release cells, extracted) moved from 155.2 to 156.3 ns and its
  4.5 dB peak vanished. The three V_CTRL runs took 14.6 CPU-minutes at tt, 16.7 at slow and
  18.3 at fast on a shared machine.

Wake bench deck with the final cells (extracted main_amp and canceller, each V_CTRL from its
own settled run):

| Corner | 0.3 V (ns) | 1.2 V (ns) | 2.1 V (ns) | Worst (ns) | Overshoot (dB) |
| --- | --- | --- | --- | --- | --- |
| tt | 62.9 | 38.1 | 71.7 | 71.7 | 0.11 |
| slow | 80.6 | 62.5 | 84.6 | 84.6 | 7.31 |
| fast | 51.2 | 40.6 | 60.6 | 60.6 | 1.07 |

The slow corner ran to 150 ns and tt and fast to 140 ns. Before the change the same deck gave
155.2 ns and 4.45 dB at slow, 0.3 V (190 ns run).

With the final cells the gcr bench gave 29.29 dB at tt (no mismatch samples), the stab bench at
slow gave 57.4 degrees for the least loop (reference loop, 2.1 V, code 31) and a least mu of
1.161, and the supply bench at fast gave 2.20 uA in power-down at 85 C. The new diode and its
sinks add 50 uA. The committed wake bench itself (signoff sim at tt, extracted) gave 62.7, 37.9 and 71.5 ns
at 0.3, 1.2 and 2.1 V and 0.12 dB of overshoot.

- After the balun parking and v_cas park level changes were merged with this one, the wake bench
  at slow gave 80.6, 62.7 and 85.2 ns at 0.3, 1.2 and 2.1 V (extracted core), and 5.44 dB of
  overshoot at 0.3 V. The envelope there shows nothing for the first 43 ns after en, then I_M
  ahead of I_C for about 10 ns (the 5.4 dB peak), a null as I_C overtakes I_M, and the final
  level from 81 ns. At 2.1 V the last 2 dB creep in between 65 and 85 ns.

## Second release: layout of main_amp and canceller

- Magic's sg13_hv_nmos with the guard ring drew the ring's pSD too close to the tail gate ends
  (240 pSD.j and pSD.j1 errors). Both gate contacts are kept and the sources go to a Metal4
  ground band that drops to the ground bus in every gap between units.
- Tail drain Metal3 strips ended 0.14 um from a pair emitter plate of the same net, which still
  broke M3.b and M3.e. Continuous Metal3 bands now run over each half of the tail row.
- Merging the ground bus into the guard ring made it wider than 0.3 um, so the generator's gap to
  the gate strap broke M1.e. The bus is kept 0.265 um below the ring.
- The first extraction cut the block gain from 15.34 to 14.18 dB and the canceller's gm from 105
  to 91 mS (block benches, tt). Removing groups of extracted capacitors showed the base nodes at
  7 %, the collectors at 3.5 % and the tail node at 2 %. Narrower emitter straps under the base
  buses and wider spacing of the base buses and the em band gave 14.41 dB and 92.9 mS.
- On the macro the extraction takes about 1.45 dB from S21 at tt (11.29 to 9.84 dB), more than
  the 1.0 dB that the plan budgets for it, and with it the slow corner's reach above the trim
  target.
- The 20-unit tail row sets the cell width (388 um), because the thick-oxide spacing rule needs a
  tail pitch of 19.3 um.

## Second release: CI cost

Every figure below was measured on the extraction of main_amp and canceller with `signoff sim`
(one bench at one corner, -j 2), and the CPU times are user time of the bench.

- Every DC operating point of the whole macro takes 2000 to 2600 Newton iterations and 11 to 15 s
  of CPU, and every AC point, noise run and transient pays one. Plain Newton (100 iterations)
  never converges. In a block deck the balun alone diverged to 1e62 V within 100 iterations,
  with its HBT thermal nodes at 1e8 K, and converged in 7 iterations with selft=0. The bias cell
  alone with selft=0 still failed, because the cas, ce and bal regulators (the drive, mirror and
  common nodes and their outputs) swung by volts to hundreds of volts from one iteration to the
  next. From a full .nodeset of the converged solution (575 nodes, self-heating off) plain
  Newton stayed in its nodeset phase for 100 iterations with every node held, so some device
  kept reporting non-convergence.
- Dynamic gmin stepping does the work, and about 15 failed steps of 100 iterations each make up
  1500 of the 2345 iterations at tt and V_CTRL = 1.2 V. Most fail between gmin = 4e-6 and
  1.3e-5 S. Between a diagonal gmin of 6e-6 and 4e-6 S the bias fast-start one-shot changes state
  (delay_low, nand_mid, fast and fast_b), and with it the shorts across the three regulator
  filter resistors. In a scratch copy of the netlist with xr_delay at 390 ohm instead of
  39 kohm the operating point took 1260 iterations, with selft=0 on every HBT as well 749
  iterations (7.0 s against 14.8 s), while selft=0 alone gave 1924. Neither change is in the
  cells, since both alter the design.
- An `ac` or `op` after a converged `op` takes the same 2345 iterations, because dynamic gmin
  stepping sets every node voltage and state to zero before it starts. A DC sweep does carry its
  solution from point to point, but each AC analysis solves its own operating point from the
  junction-initial state whatever ran before, so a sweep of V_CTRL cannot hand its points to AC.
- `.options noopiter` saves the 100 plain Newton iterations (about 1 s), but the slow corner
  then lost the operating point at V_CTRL = 1.95 V in the ac bench (dynamic gmin, true gmin and
  source stepping all failed, then the transient operating point stopped with a too-small time
  step), which converges in 2014 iterations with the default order. The failed Newton attempt
  leaves device states that steer the gmin path, so every bench keeps the default. gminfactor=3
  cut the iterations by about 27 % at tt but added 23 % at fast, and it is not used either.
- The ac sweep now takes 50 mV steps (37 points instead of 73) and reads the maximum gain,
  return loss and common-mode margin from its points at 0.3, 1.2 and 2.1 V, so it needs 37
  operating points instead of 77 (968 CPU-s before, 633 after, with five other runs on the
  machine). At tt the slope moved from 57.566 to 57.517 mV/dB and dle from
  0.125 to 0.117 dB, at slow from 50.8 to 50.759 mV/dB and from 0.235 to 0.226 dB. The other
  figures are unchanged.
- The p1db sweep leaves out -29 to -21 dBm, where the gain at the slow corner and 85 C lies
  0.07 dB or less under the gain at -30 dBm, and stops at the first point 1.5 dB under it. It
  ran 16 points instead of 33 and gave the same -1.84 dBm, in 643 CPU-s instead of 1804.
- A maximum time step of 20 ps instead of 10 ps in the system bench moved the gain by -0.37 dB at
  tt, so the 5.2 GHz transients keep 10 ps.
- The system run waited 20 ns in power-down before en, although its operating point is already
  the settled power-down state. en now rises at 2 ns and the gain is read 120 to 140 ns after it,
  as before. The output envelope after en matched the old run within 0.2 % at tt, and the gain
  went from 9.1725 to 9.1724 dB at tt and gave 7.3939 dB at slow (7.39 dB in the CI run).
- The start-up run ends at 1.5 us instead of 3 us. The core emitter is within 1e-5 of its final
  value from 1.2 us at tt, and start_ns stays 12.208 ns.
- In the sensor run at tt, det - ref settled within 5 ns of the start and of the level step, and
  cmp_out took its level at the first strobe after each. The level step now comes at 50 ns
  instead of 100 ns, each level is read over 15 ns (35 to 50 ns and 95 to 110 ns), and the run
  ends at 110 ns instead of 200 ns.

## Second release: third CI run

- The CI run of commit 629314d (clean clone, 8 cores) lost the operating point at the slow corner
  at V_CTRL = 2.05 V in the ac sweep and in gcr mismatch samples 22 and 27, each time with
  'timestep too small' in the transient operating point and the PTAT core's xq_unit named. The
  30 gcr samples at slow had all converged (least 25.80 dB) before the balun tail feed, the
  parking string and the balun changes were merged, and the ac sweep at slow had not been run to
  2.05 V since. The cause is not found yet, and the three rows and the canceller fault stay open.
- The same run stopped the wake bench at signoff's 30 minutes at all three corners. With eight
  runs sharing the machine, each V_CTRL case took over 10 minutes of wall time, against about
  5 minutes alone. The bench now allows 60 minutes, which has not been through CI yet.
- make test took 4144 s of wall time and 483.9 CPU-minutes, more than the 351.8 of the run
  before, although the ac, p1db, startup, system and sensor benches were cut. The stab decks now
  run three at a time, which shortens the bench's wall time but not its CPU time.
- In that run the largest VCE moved to the balun pair (xq2, 1.4913 V at slow in the settled
  case), from 1.43 V on the converter's xqa1 in the parking work before the merge. A rerun of
  the CI run's settled deck with the nodes saved puts the peak at 50.8 ns, at the enable edge
  and before the tone starts: the balun tail turns on about 30 ns after en at slow while cm
  still sits on the parked v_cas level (1.8 V, now 0.75 vcc), and the collector-emitter
  voltage spikes from 1.31 V to 1.49 V until cm falls to its working 1.5 V. Only 9 mV is left
  to the 1.5 V row. In power-down xq2 holds 1.27 V. Not mended yet.
- The balun port list lost en_hb in the parking work, which moved the context of the planted
  canceller fault's patch in the top level, so the patch no longer applied and the fault would
  have planted nothing. The patch carries the new line, and a unit test now checks that every
  fault patch still applies to the tree (and that a patch with stale context is refused).
- The common-mode margin at slow (0.3 V) was tried with a resistor in series with the balun
  tail in scratch AC runs of the whole macro: 9.86 dB without it, 9.35 dB at 20 ohm and 9.14 dB
  at 40 ohm. The balun is already 29.8 dB balanced there, so the next step is the pairs' common
  mode gain, not the balun. This is the second recorded attempt on the row.
- Holding the fast-start one-shot's delay node with a PMOS from en_h, gated by the inverted
  delay, was tried in a scratch copy of the ac bench at tt to give gmin stepping a stiff node.
  The operating point then took 76,456 iterations instead of 2,345, so it was dropped.
- signoff sim of the stab bench at tt also runs the fast-corner row's -40 C at tt, and there the
  clamp search's DC sweep lost its operating point at V_CTRL = 1.96 V (PTAT core named). The CI
  row itself is at fast and -40 C, where the bench gave 60.8 degrees.


## Second release: the lost operating point at slow, and the cancellation floor

- The operating points lost at slow (ac sweep at V_CTRL = 2.05 V, gcr samples 22 and 27) came
  from gain_ctrl's rem node, not from the PTAT core that ngspice named. Above the knee xqb takes
  all of ir_b, xpf carries nothing, and rem is a diode-connected NMOS at zero current: a node
  held only by leakage and gmin. Scratch operating points of the whole macro (slow, 2.05 V):
  dynamic and true gmin stepping and source stepping all failed, and the transient operating
  point after them stopped with 'timestep too small' (39,000 iterations, 350 s). A transient
  operating point alone, with 10 ns steps, converged, but it left rem at 0.50 V against 0.12 V
  in the DC solution at 2.1 V, because a diode at zero current discharges only by its
  subthreshold current; so it is not used. An ideal 10 or 50 Mohm bleed on rem made the same
  point converge by dynamic gmin stepping in about 2,000 iterations.
- rem now has two 4 Mohm rhigh bleeds to gnd (the same device as the balun's xrsink). One 4 Mohm
  bleed on rem alone lifted the gain at 0.3 V by 0.6 dB; with an equal bleed on full as well the
  lift was under 0.05 dB, and with twice that on full the gain fell 0.5 dB (scratch AC of the
  whole macro at tt, slow and fast, nominal). The bleed on rem alone is kept, doubled, on purpose:
  it takes about 0.4 uA from I_C and puts a floor under the cancellation, and the output common
  mode, which passes both pairs whole, is measured against that differential output. In the same
  scratch runs cm_margin_db at slow and 0.3 V went from 9.87 dB to 10.49 dB with one bleed and to
  11.08 dB with two, with the gain at 0.3 V from -22.39 dB to -21.17 dB. This is the third
  recorded attempt on cm_margin, and it meets the row.
- Runs of the change (signoff sim, extracted core): ac at slow converged at all 37 points, with
  s21_max 9.37 dB, slope 52.1 mV/dB, dle 0.13 dB, s11 -22.3 dB and cm_margin 11.08 dB, in 515 s
  of CPU against 968 s before, since no point falls through to the transient operating point;
  gcr at slow converged in all 30 samples, least 24.31 dB (sample 20), and at fast the least
  is 23.42 dB (sample 20), against 24.46 dB before the floor.

## Second release: balun load parking moved to v_bal

- The largest VCE of the last CI run was the balun's xq2 at the enable edge (1.4913 V at slow,
  1.4706 V at tt, 1.4729 V at fast, settled case of the stress bench), over the 1.4 V that the
  plan designs for. cm, the balun load node, was parked on v_cas at 0.75 vcc, above its working
  level of vcc less one V_BE, and it was still there when the tail came on.
- cm now parks on v_bal (0.5 vcc), under its working level; at enable the load diode lifts it
  behind the collectors. Stress bench (signoff sim, extracted core): 1.3164 V at tt (balun no
  longer the largest), 1.4367 V at slow (gain_ctrl's xqa1, settled case) and 1.4281 V at fast
  (main cascode at disable, settled case). Supply bench at fast and 85 C: 2.72 uA in
  power-down, against 2.80 uA before.
- Wake bench at slow: 85.4 ns at 2.1 V (85.2 ns before), 76.9 ns at 0.3 V and 54.2 ns at
  1.2 V (80.6 and 62.7 ns before). The balun now delivers signal about 3 ns earlier, before the
  canceller's tail, so the overshoot at 0.3 V grew from 5.44 dB to 12.13 dB and settles by
  62 ns without the null it passed through before; at 1.2 V it is 2.09 dB. The overshoot is a
  stretch row of the project's own and was already missed; the binding vce_max row gains
  54 mV of margin at slow, which is why the change is kept.
- Still above the plan's 1.4 V at slow and fast: xqa1 in gain_ctrl's settled case and the main
  cascode at disable, as before the balun work.

## Second release: fourth CI run and the crossings

- The CI run of 2d70da1 (clean clone, empty HOME, 8 cores, with `make crossings` running beside it
  at nice 19) met every CI-corner row of this release except one: the stab bench at fast and
  -40 C gave no value, because its deck at V_CTRL = 2.1 V and code 16 passed the 20-minute guard
  in scripts/stab.py. That deck pays twelve operating points, and above the knee at fast and
  cold each one falls through gmin and source stepping to the transient operating point, with
  gain_ctrl's xqb in deep saturation (VCE about 60 mV in a scratch transient operating point of
  the reach deck at fast_cold, code 31). The same saturation lost the reach bench's operating
  point at code 31 at fast_cold in the first crossings run. The row is listed in
  signoff/pending. A clamp that keeps xqb out of deep saturation without letting xpf conduct
  above the knee is the next step; a Schottky clamp from base_b to ir_b would hold ir_b near
  pair_e + 0.4 to 0.55 V, too close to xpf's threshold at -40 C, so it was not tried.
- The first crossings run (cells of b0ca741, before the balun parking change) gave vce_max
  1.5916 V at fast_cold from that run's own log (balun pair at enable, cm parked on v_cas at
  0.75 vcc), and the stress ramp case stopped with 'timestep too small' at slow_hot. With cm
  parked on v_bal, signoff sim of the stress bench at the same crossings gave 1.3668 V at
  fast_cold and 1.2631 V at slow_hot, with the ramp case running through.
- That run also showed that signoff drops a row from values.csv when any corner's run fails, so
  vce_max and both reach rows read 'not measured' at every crossing. scripts/crossings.py now
  runs one signoff run a crossing (all five at once), marks the power row as typical only and
  judges rows with one temperature only at crossings at that temperature, and names the commit
  of the cells.
- CPU: 408.6 CPU-minutes and 4503 s of wall time for `make test` (483.9 and 4144 s before), with
  the crossings sharing the machine. The ac sweep at slow took 515 s of CPU against 968 s, since
  no point falls through to the transient operating point now. Scratch runs on one operating
  point at tt and 1.2 V with nodesets from the exact solution (HBT temperature went to NaN from
  the unset internal nodes, 2458 iterations), a transient operating point alone (wrong DC state
  at zero-current nodes), rshunt 1e10 and 1e12, itl2 = 200, gminfactor = 3 and noopiter gave
  1633 to 4008 iterations against 1734, so none is used.
- The second crossings run (cells of 60749ce) shared the machine with the CI run and lost ac,
  gcr, wake and the fast_cold stab to signoff's time limits. ac, gcr and wake were run again at
  each crossing on the idle machine and fill the table. Every row is met where the
  specification holds it; the wake at slow_hot is 89.4 ns (87.7 ns in the first run, before the
  balun parking change), and reach_high at slow_hot, 0.12 dB, is at 85 C, outside the row's 27 C.
  The stab rows at fast_cold are not measured.
- In the second crossings run the reach bench converged at fast_cold at code 31 (4.83 dB, at
  -40 C, outside the row's 27 C). The later runs that fill the table were
  `signoff sim build/crossings/crossings.toml ac gcr wake -j 3 --out build/crossings/run/CROSSING.rerun --corner CROSSING`,
  one for each crossing, on the cells of 60749ce.
- Waveforms looked at for this release's last changes: the gain against V_CTRL at the three
  corners, the wake envelope at slow before and after the balun parking change and at tt and
  fast from the CI run. The stress figures after the parking change were read per device and
  case from the bench's logs; the VCE and supply-current waveforms through power-down were not
  plotted after that change.

## Second release, closing: operating points and the converter above the knee

### Operating points

- KLU took about 35 % less CPU for a cold operating point of the whole macro and about 21 % less
  for a transient iteration than Sparse 1.3 (extracted core, tt), with the gcr figure the same to
  nine digits. In the first CI run with it, cold operating points were lost at the slow corner
  (wake, system, startup, stab, stress), at fast and 85 C (supply), at ss, 2.625 V and 27 C
  (reach) and in 15 of the 90 gcr samples: gmin, true gmin and source stepping failed, and the
  transient operating point stopped on a singular matrix inside a kit resistor. The wake deck's
  power-down point at slow and 2.1 V took 753 iterations with Sparse 1.3 and failed with KLU. So
  every simulation is back on Sparse 1.3.
- Within a run, the first solve of a condition is written by `wrnodev` (or, after a DC sweep, as
  an ASCII raw file), and scripts/nodeset.py writes a copy of the run's circuit with every node
  as a `.nodeset`, which the deck sources for its other analyses. With the circuit nodes alone
  (no nodes inside the kit's subcircuits) a seeded point at the slow corner and 85 C still fell
  back to gmin stepping and took 2103 iterations. With every node that ngspice writes, except the
  internals of compiled devices, it took 26. KLU cannot add the matrix entries that a nodeset
  needs ("KLU mode cannot create a new element"), so the seeded circuit always names Sparse 1.3.
- With cal low, the 54 detector and comparator HBTs of Nx under 4 are flagged off for the seeded
  solves. A seeded transient at tt took 129 iterations with them off and fell to gmin stepping
  without. On a cold start the flags alone gave nothing (more iterations, not fewer), and so did
  itl1, itl2, gminfactor and noopiter, so the cold start keeps the defaults.
- The ac bench solves every control point in one DC sweep from 0.3 to 2.1 V (2946 iterations for
  37 points, the first one cold) and seeds each AC point from its own sweep point (13 iterations).
  At tt it gave the same five figures as the run of d2111b8 to the printed digits. Parsing the
  seeded circuit (about 3 s a point) now costs more than its solve.
- The sensor and p1db benches solve one operating point and seed every other analysis from it,
  because the tone is zero at the operating point whatever its amplitude. The sensor keeps its
  HBTs conducting (cal high), so none is flagged off there.
- Every deck of the stab bench solves its condition cold once and runs its eight or twelve loop
  and mu sweeps seeded from it. At fast and -40 C the nine decks took 1004 to 1287 iterations
  cold and 96 to 144 in their seeded sweeps, 169 CPU-s in all (signoff sim at that crossing),
  where the run of d2111b8 passed a 20-minute guard on one deck. The guard in seconds is gone: a
  deck that falls through to the transient operating point or leaves a solve unconverged fails.
  The probe nodes are named cut_LOOP, because ngspice took `.probe` inside a hierarchical name on
  a `.nodeset` line for the `.probe` command and dropped that nodeset.
- The bias one-shot now differentiates en_h through a 36 um MIM and a 28 kohm rppd, so its node
  rests at gnd in both states and no longer changes state along the gmin path. Its pulse is
  49.9 ns at tt (49.5 ns before) and a cold operating point took 1117 to 1249 iterations against
  1306 to 1635 before, with the same solution.
- The drawn tail units have four 28 um fingers instead of twelve of 9.33 um, so Magic extracts
  80 devices a tail instead of 240. Both drawn cells pass DRC and LVS (signoff run of
  main_amp.toml and canceller.toml). With the floor below, ac.cm_margin_db at slow went from
  11.08 to 10.71 dB (signoff sim, extracted core), still over its 10 dB row; the two changes
  were not run apart.

### The converter above the knee

- Above the knee xpf carried nothing, so rem, pc and vb_c rested at zero current, and xqb was
  pulled into deep saturation (VCE near 60 mV). At fast and -40 C that lost the operating point
  of the loop decks and of a sweep of V_CTRL to vcc. Two changes mend it. A twin of the full-scale
  mirror takes I_F (about 1.25 uA at code 16) out of ir_b, and a 1:1 PMOS mirror puts it back
  into rem, so I_C = N·max(I_R − I_E, I_F) and no line of the converter rests at zero. A
  follower from a replica of xpf supplies what xqb asks beyond ir_b and holds its VCE at about
  0.4 V or more, while xpf stays off.
- A DC sweep of V_CTRL from 0 V to vcc in 50 mV steps at the fast corner, 2.375 V and -40 C,
  with the transient operating point turned off, now solves all 48 points, with xqb's VCE at
  least 0.579 V (vsweep bench, schematic, 15 CPU-s). It stays as the project row
  vctrl_sweep_fast_cold.
- The floor costs maximum gain: S21 at 2.1 V at the slow corner went from 9.37 to 9.33 dB.
- After a V_CTRL step from 2.1 V to 0.3 V at tt the gain settles within 0.5 dB in 35.4 ns, and
  after the step back in 39.0 ns (doc/vctrl_step.png, made by `make plot-step` with
  scripts/plot_step.py from benches/vctrl_step.sp, extracted core, cells of 7b23fd6 before the
  floor kick; not run again since). Before the floor the step
  down took 50 ns, since vb_c started to rise only 43 ns after the step. Now the output stays at
  the old gain for about 12 ns and then falls through 20 dB in about 20 ns.

### Time step

A 20 ps step instead of 10 ps was run for each transient figure, one bench at one corner.

| Bench | Corner | Figure | 10 ps | 20 ps | Step kept |
|---|---|---|---|---|---|
| sensor | tt | compression at the lower level | 0.227 dB | 0.394 dB | 10 ps |
| p1db | slow, 85 C | op1db_dbm | -1.839 dBm (2 ps: -1.759) | -2.081 dBm | 10 ps, from 2 ps |
| system | tt | gain_db (second-release cells) | | -0.37 dB from 10 ps | 10 ps |
| wake | slow, 0.3 V | wake time (second-release cells) | 155.2 ns | 156.3 ns | 10 ps |
| stress | fast | vce_max_v, settled case | 1.4285 V | 1.4284 V | 50 ps |

The p1db sweep ran at 2 ps before, because its transient had no maximum step. At 10 ps it reads
0.08 dB lower than at 2 ps, under the figure's 0.1 dB, in 112 CPU-s instead of 365. The stress
bench's settled case runs at 50 ps: at the fast corner it gave vce_max 1.4284 V at 50 ps,
1.4284 V at 20 ps and 1.4285 V at 10 ps. The largest reverse V_BE, which no row holds, read
0.4246, 0.4241 and 0.4383 V. A CI run with the settled case at 10 ps spent 26 CPU-minutes on
the stress bench, so the step stays at 50 ps for vce_max, and the reverse V_BE is read as about
14 mV low. The sensor, p1db, stress and ac comparisons above used KLU, the wake and system ones
Sparse 1.3.

### Wake-up with the floor

- The first CI run with the floor gave 92.7 ns at slow and 0.3 V, against 85.4 ns before, and
  14.3 dB of overshoot against 12.1 dB. The same deck at slow and 0.3 V alone gave 92.7 ns with
  the floor, 78.8 ns with the gain_ctrl cell from before the floor, and 92.1 ns with the bias
  cell from before the one-shot change, so the floor was the cause. The node waveforms showed
  vb_c 2.4 mV low at 60 ns and 1 mV low at 80 ns, which at 0.3 V holds the gain 1 to 3 dB over
  its final value. The floor node rests at vcc in power-down and slewed about 1 V at I_F, so the
  floor's source into rem arrived about 50 ns after its sink from ir_b.
- A 4.5 um MIM from the falling kick line now lowers the floor node at en, as the other lines
  are kicked. The wake at slow and 0.3 V became 77.1 ns with 12.5 dB of overshoot. A 6.5 um
  kick gave 82.1 ns and 8.2 dB, since it drives the node past its level and I_C runs high for a
  while.

## Trim accuracy

### Comparator offset

- The first cut measured about 1.3 mV of offset sigma against the 0.6 mV of the trim budget. A
  clocked bisection of the old cell (benches/comparator_offset.sp, 30 samples) gave 1.357 mV at
  tt, 1.180 mV at slow and 1.647 mV at fast. The 16-device HBT pair gave about 1.03 mV at tt
  (each kit HBT instance carries about 10 % area sigma), the latch about 0.73 mV referred to the
  input, and the loads and cascodes 0.2 mV. An HBT pair small enough in offset at 85 C would
  need about 80 devices a side.
- The input pair is now MOS, eight separate 120 um by 1 um devices a side, under the HBT
  cascodes, with rppd loads for a gain of about 15. A second MOS stage (80 um by 0.5 um a side,
  100 uA) with 6 um MIM caps against the latch kickback follows it, so the latch's 8 mV or so
  falls to about 0.08 mV at the input. The ports and the parking are unchanged. The only HBTs
  left are the Nx=2 cascodes, which scripts/nodeset.py still flags off with cal low.
- A first MOS pair of 40 um by 3 um ran in strong inversion and gave a gain of only 7. The same
  area at 1 um length runs in weak inversion.
- The bench bisects det - ref inside one transient: the run stops 1 ns after each strobe, sets
  the next input and resumes, eleven decisions from 2 mV down, then three check strobes at
  +0.5, -0.5 and +0.5 mV that must decide high, low and high. det and ref sit at the replica
  level through 650 ohm and 1.2 pF each, as the detector drives them. A source of +1 mV in
  series with det read -0.998 mV, and -2.5 mV read +2.502 mV. The detector itself is not in the
  bench, because its cold operating point with no tone failed in some samples, so a copy of its
  replica side sets the level (within 5 to 14 mV of the detector's at the three corners).
- One or two samples in 30 stopped on "timestep too small" at a cascode HBT while the latch
  resolved a few microvolts. Gear integration, the cascodes without self-heating, Nx=4 cascodes
  and small caps on the first-stage outputs each moved the stop to another sample, and Gear with
  reltol=1e-4 clears it. The root cause was not found.
- Offset sigma over 30 samples: 0.339 mV at tt, 0.307 mV at slow, 0.380 mV at fast (signoff sim,
  comparator_offset, 40 ns strobe period and 13 decisions; the 20 ns period with 11 decisions in
  the bench now gave 0.3386, 0.3065 and 0.3803 mV). Decision time is 1.6 to 1.7 ns at 0.5 mV
  overdrive, and the comparator draws 310 to 346 uA at tt. Each sample costs about 4 s of CPU.

### Detector threshold

- The detector's bias switch xpip had only vcc less the diode's gate drive, so it starved the
  bias sink (ip_det at 47 mV at 2.375 V) and the threshold followed vcc by 1.1 mV, 0.14 dB from
  2.375 to 2.625 V, nearly all of the threshold's spread over process and supply at 27 C. The
  switch is now 4 um wide and the mirror 8/1 um. The spread measured by benches/threshold.sp
  (the sensor blocks alone, an ideal drive in 0.25 dB steps, det - ref interpolated to zero) went
  from 0.142 dB to 0.110 dB: tt -8.409 dBm, slow -8.361 and -8.340 dBm, fast -8.450 and
  -8.435 dBm at 2.375 and 2.625 V (xrth at 9.70 um; the cell now has 9.95 um, about 0.15 dB
  higher). What is left is process, about 0.05 dB from xq_vbe and 0.04 dB from the detector's
  conversion. The spread was 0.14 dB before, not the 0.65 to 0.7 dB that the budget had by hand.
- The coupling caps are 20 um instead of 14 um, so the base capacitance takes about 3 % of the
  signal instead of 6 %.
- xrth is 9.95 um instead of 10.15 um. A part with 10.0 dB of small-signal S21 gives -8.31 dBm
  at the -18 dBm tone at tt (extracted core), and the whole-circuit trip is -8.22 dBm, 0.094 dB
  over it, about half a trim step. In the whole circuit the trip sits 0.06 dB higher than in the
  block bench (tt, schematic), and that difference has not been traced.
- The sensor bench solves codes 0, 31 and 16 once each, seeds their AC and 4 ns tone runs, and
  prints the compression at each code. It interpolates the output at the tone over S21 across the
  three codes to aim at the output of a 9.5 dB, a 10.0 dB and a 10.5 dB part, and cmp_out must be
  low at the first and high at the last. The rows sensor_level_low and sensor_level_high hold the
  level reached within 0.1 dB of its aim. The interpolation across the 3.5 dB from code 0 to
  code 16 has not been checked against a part trimmed to a code between them.
- With the larger coupling caps the detector bases fall about 0.6 V under vbs for about 6 ns
  after enable (3 ns before).
- A cold solve at code 0 at slow, 27 C, 2.375 V failed once on the schematic with KLU, and the
  bench then stopped on a NaN nodeset, so it failed instead of passing.

### Trim DAC

The cells keep the (20 + code)/36 DAC. The design below met its steps and reach on the extracted
core, but in the CI run that held it the stab bench's cold operating point at tt, V_CTRL = 0.3 V
and code 0 (and at the knee, code 0) was lost: dynamic gmin, true gmin and source stepping
failed and the transient operating point stopped on a time step too small, with and without the
parked HBTs flagged off. So it was taken out again, and a cold solve at code 0 that converges is
what it still needs.

- With I_T scaled by (20 + code)/36 the gain steps grew toward code 0, to 0.28 to 0.32 dB at the
  codes where fast parts landed (tt, schematic, before). I_T is now the product of a coarse
  ratio set by t4 and t3 and a fine one set by t2 to t0. The coarse levels are 54, 79, 116 and
  189 half units, a ratio that grows with current, where the gain moves less per dB of I_T (about
  0.75 at low current against 0.52 at high current). The fine mirror takes 31, 27 and 24 units
  plus the fine code in the three lower segments and 20 plus the fine code in the top one, so the
  lower segments take finer steps. The code switches sit in the gates, so every leg of a mirror
  has its drain on the same node. Drain switches left the coarse ratio 0.7 % short, and the
  steps at the segment boundaries came out at only 0.13 to 0.16 dB.
- S21 at code 16 is centred near 10.0 dB at tt (10.12 dB, extracted core, 27 C, 2.5 V), about
  91 uA from the DAC against 100 uA before. That costs P1dB: -3.39 dBm at slow and 85 C
  (signoff sim, extracted core) against -1.84 dBm, 0.61 dB inside the -4 dBm row.
- The reach bench settles every code in one transient without a tone: the bits visit the codes
  in Gray order on 10 ns plateaus, one level shifter a step, and each AC point is seeded from the
  end of its plateau. It solves codes 0, 16 and 31 and then the codes whose S21 lies within
  0.5 dB of 10.0 dB, and a short script printed the largest step among them (step_max_db,
  held to at most 0.25 dB by a project row that went with that DAC). A DC sweep over the codes flipped a level
  shifter inside one point and sent Newton into gmin stepping at most codes, which is why the
  staircase is a transient. About 50 CPU-s a run, against about 7 s for the old two-point bench.

Reach bench, extracted core, 27 C (runs on the trim DAC branch before the comparator and the
threshold were merged, signoff sim at each process and supply):

| Process, vcc | S21 code 0 | code 16 | code 31 | Landing code | Largest step where parts land | reach_low | reach_high |
|---|---|---|---|---|---|---|---|
| tt, 2.5 V | 7.09 dB | 10.12 dB | 13.03 dB | 15 | 0.227 dB | 2.91 dB | 3.03 dB |
| slow, 2.375 V | 5.18 dB | 8.24 dB | 11.10 dB | 25 | 0.231 dB | 4.82 dB | 1.10 dB |
| slow, 2.625 V | 5.57 dB | 8.57 dB | 11.39 dB | 24 | 0.228 dB | 4.43 dB | 1.39 dB |
| fast, 2.375 V | 8.57 dB | 11.66 dB | 14.67 dB | 8 | 0.227 dB | 1.43 dB | 4.67 dB |
| fast, 2.625 V | 8.91 dB | 11.96 dB | 14.94 dB | 6 | 0.225 dB | 1.09 dB | 4.94 dB |

### Trim error budget

This budget was taken with the DAC above, which is not in the cells, so it does not hold for the
committed design, whose steps reach 0.28 to 0.32 dB where fast parts land. Each term is taken at 27 C at every process and supply. The landing code and the largest step
among the codes where a part of that process and supply can land come from the reach runs above.
The sensor bench (signoff sim at each process and supply, extracted core, the merged cells)
gives the compression at codes 0, 16 and 31, interpolated to the landing code, and the whole
circuit's trip point over the output of a part with 10.0 dB of small-signal S21 at the tone,
which holds the threshold's spread and the compression of that part together. The detector slope
is det - ref between the two sensor levels, and the comparator term is three times the offset
sigma of its corner (30 samples) over that slope. The total adds half the largest step, the
trip's distance and the comparator term, which is more than the worst case of a search that
keeps the largest code not over the trip.

| Process, vcc | Landing code | Step there (dB) | Largest step where parts land (dB) | Compression at the landing code (dB) | Trip over a 10.0 dB part (dB) | Detector slope (mV/dB) | Comparator, 3 sigma (dB) | Total (dB) |
|---|---|---|---|---|---|---|---|---|
| tt, 2.5 V | 15 | 0.164 | 0.227 | 0.317 | +0.116 | 7.43 | 0.137 | 0.37 |
| slow, 2.375 V | 25 | 0.214 | 0.231 | 0.228 | +0.113 | 7.38 | 0.125 | 0.35 |
| slow, 2.625 V | 24 | 0.228 | 0.228 | 0.227 | +0.129 | 7.42 | 0.124 | 0.37 |
| fast, 2.375 V | 8 | 0.227 | 0.227 | 0.413 | +0.158 | 7.40 | 0.154 | 0.43 |
| fast, 2.625 V | 6 | 0.168 | 0.225 | 0.421 | +0.177 | 7.41 | 0.154 | 0.44 |

With that DAC the budget closes at 0.44 dB or less, under the 0.9 dB asked before the model is
built. The comparator and threshold terms are those of the committed cells. Not in
it: the detector pair's own mismatch and the replica's, which no bench here samples yet (the
model's trim_model row takes its samples), and the S21 of a trimmed part measured by a real
search, which comes with trim_sar.

## Second release, closing: CI runs and the figures that moved

- Five clean-clone CI runs were made while closing the release. The first (KLU, seeded points,
  fewer tail fingers) took 103.5 CPU-minutes but lost cold operating points at slow and in 15
  gcr samples. The second (Sparse 1.3, stress settled case at 10 ps, with other simulations on
  the machine) took 140.0 and gave SIGNOFF OPEN. The third (stress back at 50 ps, floor kick,
  comparator and threshold changes) took 134.9 and failed only the vsweep row, whose deck still
  parked comparator HBTs that are no longer there. The fourth held the product-law trim DAC and
  lost the stab bench's cold operating point at tt and code 0 (171.6 CPU-minutes). The fifth, of
  dfbdf2b, gave SIGNOFF OPEN in 148.4 CPU-minutes and 1223 s, with the same Newton iteration
  count in every bench as the third, so the CPU time of an iteration moves by about 10 % from
  run to run. The plan's 115 CPU-minutes are missed. Wake (37 CPU-minutes, 10 ps steps over
  105 ns at three V_CTRL and three corners), gcr (21, 182 cold operating points), stress (18),
  stab (17) and sensor (17) are the largest items.
- Figures of the fifth run that moved from the run of d2111b8 (README of that commit) by more than
  0.05 dB, 1 ns, 1 degree or 5 mV:
  - ac.cm_margin_db fell from 15.08 to 14.60 dB at tt and from 11.08 to 10.71 dB at slow. The
    drawn tail units with four fingers and the floor together gave 10.71 dB at slow in a signoff
    sim run; the two were not run apart.
  - The least gcr sample rose from 23.97 to 24.56 dB at tt and from 23.42 to 23.44 dB at fast
    (and moved between 23.44 and 23.87 dB at fast between the CI runs of this release). The
    extracted netlist and the comparator now hold other device lists, so each fixed seed draws
    other mismatch values, and the least of 30 samples moves with the draw. The gcr_nominal
    row, without mismatch, gives 28.33 dB at tt.
  - op1db went from -1.71 to -1.84 dBm: -0.08 dB from the 10 ps step (2 ps gave -1.759 dBm on
    the same cells) and the rest from the cells.
  - wake_ns went from 73.7 to 69.0 ns at tt and from 85.4 to 81.3 ns at slow, and the overshoot
    from 8.11 to 8.96 dB at tt and from 12.13 to 12.49 dB at slow. The floor with its kick
    (section Wake-up with the floor) and the shorter run set these. doc/wake_envelope.png is from
    this run.
  - The least loop phase margin went from 60.6 to 65.1 degrees at tt and from 57.4 to 67.5
    degrees at slow. The worst loop was the reference loop at 2.1 V and code 31, with xqb in
    saturation. With the follower holding xqb out of saturation that loop has 87.4 degrees at
    slow, and the least margin is now that of the reference loop at 0.3 V and code 31 (slow) or a
    line regulator (tt, fast).
  - system.gain_db went from 10.29 to 10.23 dB at tt and from 8.71 to 8.64 dB at slow. It is now
    read 100 to 110 ns after en instead of 120 to 140 ns: at tt the same cells gave 10.21 dB in
    the new window and 10.29 dB in the old one, since the output is still within the last
    0.1 dB of its settling there.
  - reach_high at slow and 2.375 V went from 0.74 to 0.68 dB, since the floor costs about
    0.04 dB of maximum gain.
  - The sensor rows now aim at the outputs of a 9.5 dB and a 10.5 dB part instead of 0.5 dB
    either side of -8 dBm, so their figures are not comparable.

## Second release, closing: bench faults found on the way

- The p1db deck first wrote its operating point as p1db_op.ic and its seeded copy as
  p1db_seeded.sp, and the post script reads every p1db_* file as a sweep point, so it failed on
  an unparsed row. The files are now op_p1db.ic and seeded_p1db.sp.
- The vsweep and reach decks and stab.py each flag the parked HBTs off. vsweep and reach list
  them by hand, and after the comparator lost its HBT input pair the vsweep deck failed in the
  third CI run on devices that no longer exist. Both lists were cut to the comparator's Nx=2
  cascodes. stab.py takes the list from scripts/nodeset.py, and the two hand-written lists
  repeat what that function finds; they should take it from there too.
- The stab bench's cold operating point at tt, V_CTRL = 0.3 V and code 0 was lost with the
  product-law trim DAC (section Trim DAC), with and without the parked HBTs flagged off.

## Waveforms looked at for these changes

The wake envelope at tt (doc/wake_envelope.png) and at slow before and after the floor kick, the
converter's line voltages during the wake at slow and 0.3 V with and without the floor, the gain
after V_CTRL steps at tt (before the floor kick), cmp_out and the output in the sensor runs at tt
and slow of the CI run of dfbdf2b, and one comparator offset sample at tt (decisions, latch
outputs and the bisection of det - ref). The stress bench's VCE and supply-current waveforms were
not plotted after the detector's coupling capacitors grew; its figures (vce_max 1.435 V at slow)
were read from the CI run only.

## Wake-up after a packet gap

- The wake bench starts from the settled power-down state and ends 105 ns after en, so it never
  saw a gain that leaves its band later. The wake_gap bench starts at the enabled operating point,
  holds en low for 2 us and runs 255 ns past en at the slow corner, V_CTRL = 0.3 V, codes 23 and 16.
  On the cells of 150174b it gave 171.3 and 195.4 ns (signoff sim at slow, extracted core). The
  gain entered the band about 85 ns after en and then sagged up to 0.6 dB under it.
- The gap runs without the tone at a 1 ns step, and the wake run goes on from its last point
  (wrnodev, then every node as .ic). In a deck without the tone, with a replica unit on each tail
  line, the restarted run matched one continuous transient within 0.001 dB from 80 ns after en
  and within 0.15 dB in the first 50 ns.
- The cause was not a slower canceller line. The same deck (slow, code 23, 0.5 us gap, 0.2 ns
  step, 171 ns as with the tone) showed clamp_g, the gate of the saturation clamp's follower,
  rising from gnd at about 15 mV/ns and arriving 180 to 200 ns after en, when the sag ended.
  clamp_g settles 0.01 to 0.22 V under vcc at every corner and V_CTRL (operating points at tt
  and fast, V_CTRL 0.3, 1.2 and 2.1 V, and slow at 0.3 V), and only xpk's I_F of about 1 uA
  charges it. Below the knee xncl is off, but its gate capacitance carried about half of that
  current into ir_b and through xpf into rem, so I_C ran about 0.5 % high. At 0.3 V, where
  I_M - I_C is about 4 % of I_T, that is 0.5 dB. The offsets of rem, pc, vb_c and ir_b were this
  current.
- Tried in the same deck: xpk ten times wider loaded the floor node, which then settled late and
  left I_C low for 200 ns (226 ns); xpk and xncd four times wider still let clamp_g slew until
  140 ns and deepened the dip (129 ns). A MIM from kick_up to clamp_g of 20, 24 or 28 um gave
  58.3 to 58.7 ns at slow, 45.7 ns at tt and 41.5 ns at fast, and the wake_gap bench at slow
  58.7 and 62.9 ns with the 20 um one. But xncl then pulled ir_b up before pair_e had risen, and
  the wake bench at slow and 2.1 V went from 81.3 to 86.9 ns (12 um: 78.0 ns against 76.4 ns in
  the deck without the tone).
- Kept: a 0.6 pF MIM from clamp_g to gnd, so that xncl's share of the charging current falls to
  about a tenth and clamp_g takes about 1.8 us to arrive. The deck without the tone, run to 2.5 us
  after en, shows the gain at most 0.053 dB under final from 200 ns until clamp_g arrives. At
  2.1 V it gave the same 76.4 ns as before.
- signoff sim at slow with it: wake_gap 58.7 ns at code 23 and 54.8 ns at code 16; wake 62.7,
  53.5 and 81.3 ns at 0.3, 1.2 and 2.1 V. The wake_gap bench costs about 18 CPU-minutes at slow:
  two 255 ns runs at 10 ps (about 7 minutes each), two 2 us gaps and two settled runs.

## Collector-emitter stress at enable, low gain

- The stress bench raised en only at V_CTRL = 2.1 V and code 16. Two cases now raise en from the
  DC power-down state at V_CTRL = 0.3 V, where the exponential pair's emitters sit lowest, at
  codes 31 and 23, with a 10 ps step. On the cells of ceba0d0 xqa reached 1.5379 V (code 31) and
  1.5134 V (code 23) for about 0.2 ns, 39 ns after en (signoff sim at slow), against 1.5 V. It
  rests at about 1.40 V.
- In a deck of the same edge at code 31 (slow, 10 ps step): before the loop closes the pair
  carries almost no current, so pair_e follows base_a less a small V_BE to about 0.60 V, 0.2 V
  over its level. When tail_g passes the threshold, xmt has to pull pair_e and the PMOS cascode
  and fold gates on it back down, and in the 1.5 ns that takes, loop_a slews on to 1.93 V, 0.13 V
  over its level (0.17 V of it the slewing current through the zero resistor).
- Tried in that deck: 1 kohm in series with xqa's collectors cut the resting VCE by 0.12 V but
  the peak only to 1.503 V, since xqa carries little current at the peak. An NMOS cascode with
  its gate at vcc (10/0.5 um) held the peak to 0.98 V, but in saturation it cut the reference
  loop's phase margin at slow, 0.3 V and code 31 to 48.6 degrees (stab bench at slow).
- Kept: 20 kohm from pair_e to gnd. The 20 uA holds pair_e within about 80 mV of its level
  before the loop closes, and loop_a then approaches its level from below. 40 kohm gave
  1.444 V. With the bleed, signoff sim of the stress bench gave 1.384 V (code 31) and 1.361 V
  (code 23) at slow on the same edge, and 1.409 V for the whole bench at slow (the settled case,
  at xqa), 1.320 V at tt and 1.428 V at fast. The stab bench at slow gave
  73.5 degrees for the reference loop at 0.3 V and code 31 (67.5 in the CI run of dfbdf2b) and
  69.0 degrees for the least loop, and at fast 60.4 degrees, 60.8 at -40 C (60.4 and 60.8
  before). The wake bench at slow went from 62.7, 53.5 and 81.3 ns to 67.5, 57.3 and
  82.1 ns at 0.3, 1.2 and 2.1 V. vsweep at fast, -40 C and 2.375 V lost no point.
- The enable cases cost about 2 CPU-minutes each at slow.

## CI run of 78febab and the documents

- The clean-clone CI run of 78febab (empty HOME, 8 cores) gave SIGNOFF OPEN in 2202 s and
  177.7 CPU-minutes, against 148.4 for dfbdf2b. The wake_gap bench added 18.2 and the stress
  bench's two enable cases at V_CTRL = 0.3 V 11.7 (stress went from 18.1 to 29.8). wake_gap is
  one 18-minute run, and it started last, so it set the wall time.
- Figures that moved from the run of dfbdf2b by more than 0.05 dB, 1 ns, 1 degree or 5 mV:
  - wake_ns 68.8 ns at tt (69.0), 82.1 ns at slow (81.3) and 54.6 ns at fast; at slow 67.5,
    57.3 and 82.1 ns at 0.3, 1.2 and 2.1 V. wake_after_gap 65.8 ns at code 16 and 54.8 ns at
    code 23 (slow).
  - vce_max 1.320 V at tt, 1.409 V at slow (1.435, xqa), 1.428 V at fast, where a main-pair device in
    the settled case sets the worst, as before. On the low-gain enable edge at slow, 1.384 V at code 31 and
    1.361 V at code 23.
  - The least gcr sample fell from 24.56 to 23.72 dB at tt and from 23.44 to 23.10 dB at fast,
    while gcr_nominal, without mismatch, stayed at 28.32 dB, so the change is in the samples. We
    take it to be the new draw of each fixed seed once the netlist gained devices, as in the
    earlier runs of this release (the fast figure moved between 23.44 and 23.87 dB), but no run
    checked that.
  - The least loop phase margin at slow went from 67.5 to 69.0 degrees (the reference loop at
    0.3 V and code 31 now has 73.5).
  - The wake overshoot read 16.8 dB at tt and 20.4 dB at slow at the 10 ps step. The overshoot
    in the first 55 ns after en changes with the time step while the settling time does not, so
    the README and signoff/pending now give it as not known, and the figures of dfbdf2b (8.96 and
    12.49 dB) are withdrawn. The wake deck at tt, V_CTRL = 0.3 V and code 16 alone (signoff sim,
    cells of 78febab) gave 16.8 dB and 57.5 ns at a 10 ps step and 13.0 dB and 55.6 ns at 3.85 ps.
    At 1.92 ps it stopped with 'timestep too small' in xqa1, 8 ns after en, so no finer figure was
    read. The P1dB row in the README now says that its figure is from the
    extracted core. The specification asks for it on the schematic, and no schematic run of the
    p1db bench was made here.
- doc/wake_envelope.png is redrawn from the wake bench at tt of this run.
- A second clean-clone run, of f099af4 (documents and a deck comment changed since 78febab),
  gave SIGNOFF OPEN with the same figures and Newton iteration counts in 2081 s and
  173.3 CPU-minutes.

## Waveforms looked at for the packet-gap and enable-stress changes

The wake_gap envelopes at slow (codes 16 and 23) on the cells before and after the clamp
capacitor, with the kick variant beside them, and again from the CI run of 78febab; the wake
envelopes at tt of that run; the replica tail currents and the converter's line voltages
(clamp_g, rem, pc, vb_m, vb_c, ir_b, loop_a) in the decks without the tone at slow, tt and fast,
and at slow over 2.5 us after en; xqa's VCE, loop_a, pair_e and tail_g on the low-gain enable
edge at slow with and without the bleed; the supply current, xqa's VCE, loop_a and pair_e of the
stress bench's enable_low_gain_31 deck at slow from the CI run (about 6 mA at the kick, a smooth
rise to 25 mA by 50 ns after en, VCE approaching 1.38 V from below); the wake envelopes at slow
of the CI run.
