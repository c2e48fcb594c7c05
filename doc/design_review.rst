Design review
=============

The plan was broken by working concrete cases through it by hand before any circuit was
drawn. Each finding below was then fixed in the plan, or in the circuit where the circuit came
later. The table says what covers each one now. A finding whose part is not built yet stays
open and its key is in ``signoff/pending``.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The S21 budget summed to 8.5 dB, not 10 dB, and left out the kit's emitter resistance,
       high injection and the coupling divider. Recomputed, typical S21 was 6.5 dB and the slow
       corner 5.1 to 5.5 dB before extraction, below the 6 dB row.
     - high
     - Pairs at about 0.3 mA an emitter (32 emitters a side), balun near 0 dB into 40 ohm,
       5 pF and 2 kohm coupling. The budget now gives 11.8 dB at typical.
     - ac bench, s21_max row at every corner (schematic). Extraction comes with the layout.
   * - 2
     - The 10.0 dB trim target was out of the DAC's reach, so the slow process ended 1.6 dB
       short after trim.
     - high
     - The target is reached at code 16 at typical. The DAC scales I_T by 0.70 + code/52.
     - Open: trim_model, pretrim and trim_tt need the model and the trim logic.
   * - 3
     - At 71 mV a side the detector is not square law, so a square-law threshold trips 1.75 dB
       high, and a 3 mV comparator offset is 0.47 dB.
     - medium
     - Target output of 100 mV a side, threshold from V_T ln I0(a/V_T) half a step above the
       target, comparator offset sigma at most 0.5 mV.
     - Detector and comparator are in the first cut. Open: trim_model and trim_tt.
   * - 4
     - A DC-coupled detector sees the output's common mode move 9.7 mV per trim step and 125 mV
       between supplies against 0.5 mV of detected change, so the search pins at 0 or 31.
     - high
     - The detector is AC-coupled through cap_cmim, and detector and replica share one bias node.
     - detector cell. Open: trim_tt.
   * - 5
     - With V_CTRL at 0.3 V the scaler and a powered V_knee divider draw 44 uA in power-down,
       and a bench at 2.1 V cannot see it.
     - medium
     - The scaler and the V_knee divider are opened in power-down. pd_ua is the worse of
       V_CTRL = 0.3 V and 2.1 V.
     - supply bench, pd_current row.
   * - 6
     - A resistive common-mode drop in the balun vanishes at the microamp currents of an enable
       edge, which put 1.55 to 1.82 V across the balun and 1.47 to 1.52 V across the cascode.
     - high
     - A diode-connected npn13G2 carries the balun's common-mode drop. Parking switches close
       before the tails turn off and open after they are on.
     - stress bench through both edges, vce_max row.
   * - 7
     - Trim steps reached the tails through 50 ns filters while the search waited 40 ns, which
       cost 1.4 dB. The 30 ns fast-start pulse ended before its lines settled.
     - high
     - Lines driven by the DAC settle with time constants of at most 8 ns, the search waits three
       clocks per bit, and the fast-start pulse is 50 ns.
     - wake bench, whose row misses and is listed, because the lines that the DAC drives take
       longer than 8 ns in the first cut. Open: trim_tt and the model's code settling.
   * - 8
     - The trimmed code was lost at every reset, and a search that ended at code 0 or 31 gave no
       flag.
     - medium
     - trim_sar gains code_in, load and pinned.
     - Open: logic bench (reset then load).
   * - 9
     - The cancellation floor left out the converter's split error, and the slope followed the
       resistor corners, giving 70 mV/dB and 19.7 dB at the fast, hot, low-supply crossing.
     - medium
     - Slope set to 60 mV/dB, and (delta/2 + epsilon) held to 0.012 at 3 sigma.
     - gcr row with 30 mismatch samples at every corner. The crossing run outside CI is on the
       pending list.
   * - 10
     - The wake budget summed to 67 ns, not 65, and left out the coupling capacitors' 12 ns.
       The CI estimate left out the model's block benches.
     - low
     - Wake budget 74 ns. The CI wall time is printed by every run of ``.ci/run``.
     - wake row. CI time in the README.

Second review of the plan
-------------------------

These cases were found by reading the specification and the plan. Each was checked against the
first cut where it had a part to check.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 1
     - With en low, vcc ramping in 1 us charges the parked cascode line through about 230 kohm,
       so it trails at 0.6 V while the outputs follow vcc, and the cascode sees about 2 V.
     - Capacitors from each parked line to vcc and to gnd in the parking ratio, so the lines
       follow vcc during a ramp.
     - stress bench, which now starts with a 1 us vcc ramp with en low (vce_max row).
   * - 2
     - The wake row ran only at maximum gain and took the final value from the run's own end. At
       low gain the output is the small difference of two tail currents and settles slowest.
     - The wake bench runs at V_CTRL = 0.3, 1.2 and 2.1 V and reports the worst. The final
       amplitude comes from a separate settled run with en high throughout.
     - wake bench, wake row.
   * - 3
     - With vcc up and vlogic at 0 V the cross-coupled shifters can come up either way, so the
       driver can wake by itself or leave the HBT nodes unparked.
     - Every level_up has a gate capacitor from vcc on one latch node and a keeper on the other,
       so en and cal come up off while the logic rail is absent. Neither draws static current.
     - stress bench case no_logic (vce_max row), which also prints the supply current with the
       logic rail at 0 V (supply_end_ua_no_logic, 4.3 uA at the fast corner).
   * - 4
     - drift_db was undefined. Taking the model's parameters at each corner's own temperature
       searches again at -40 C or 85 C and measures only the trim error.
     - The drift figure must search at 27 C, hold that code, and take the largest error from the
       10.0 dB target over -40, 27 and 85 C at each process and supply corner.
     - Open: model bench, drift_model row.
   * - 5
     - A fused code is restored by load, which a designer will make synchronous, but the plan
       described clk as a tester clock that a product may tie off.
     - The host must give clk edges while load is high, at any rate up to 50 MHz, and may then
       stop clk.
     - Open: logic bench, which must test reset, load and a stopped clock.

Review of the MOS tails
-----------------------

The HBT tails of the plan were replaced by 20 sg13_hv NMOS units a tail against a one-unit
reference in gain_ctrl, because the kit's HBT mismatch failed the gain-control range (see the
design notes). The change was reviewed against the specification and the plan alone, by hand.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At the slow corner with e near 0.8, the canceller reference gets about 78 uA to charge
       about 10 pF of tail gates to threshold, so the output carries I_M alone for about 100 ns
       and misses the 0.5 dB window at 100 ns.
     - high
     - Open. A four-unit reference at 1:5 (about +3 mA) or a buffered gate line is the suggested
       fix. The wake row misses at tt and slow for the same slew chain.
     - wake bench at V_CTRL = 0.3, 1.2 and 2.1 V (wake row, listed in ``signoff/pending``). The
       case at e near 0.8 (V_CTRL about 1.85 V) is not run itself.
   * - 2
     - The tail mirrors alone use the whole (delta/2 + epsilon) budget of 1.2 % at 3 sigma, so a
       negative floor can bend the bottom of the dB-linearity window.
     - medium
     - None yet. The gain-control range holds with margin.
     - gcr bench, 30 samples at each corner (worst 22.9 dB). dle is taken without mismatch.
   * - 3
     - Gate lines left on their diodes in power-down decay slowly and the tails carry 20 times
       the decay current, about 8 uA at 85 C.
     - medium
     - Already handled: vb_m and vb_c have NMOS pull-downs to gnd driven by en_hb.
     - supply bench, pd_current row.
   * - 4
     - The reference sits at Vds = Vgs and the tail at 0.45 V, a 7 % loss that grows when hot and
       halves the P1dB margin at the slow corner.
     - low
     - None. The loss is common to both tails, so the gain law holds.
     - p1db bench at the slow corner and 85 C (op1db row).

Review of the first cut
-----------------------

The landed first cut was read as a design review reads it, and each suspect case was simulated
on the whole macro in the bench surroundings. Each repair below names the run that shows it. All
runs are on the schematic unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 7
     - In power-down nothing held the balun tail node. From the DC power-down state at the fast
       corner it sat at 1.53 V, and the stress bench enabled 0.2 us after its supply ramp,
       before the node drifted.
     - high
     - The tail is tied to v_bal, which parks at 0.5 vcc, so the pair sits at zero V_BE. The
       load diode is opened and its node held on the parked v_cas line, because at nanoamps it
       left the collectors at 2.46 V for the enable edge. A stress case starts from the settled
       DC power-down state.
     - stress bench, cases ramp, settled and no_logic (vce_max row). Fast corner: 1.39, 1.49
       and 1.42 V.
   * - 8
     - The cascode, CE-base and balun-base line regulators had no stability row. The cascode
       line had 44.1 degrees at ff, 2.625 V, -40 C by double injection.
     - high
     - Every loop is measured. The cascode regulator's zero capacitor is 3 pF, which gives 64.5
       degrees there.
     - stab bench, loop_stability row and the project row loop_stability_fast_cold.
   * - 9
     - The reference-loop margin was read through an ideal DC closure, 66.4 degrees at slow
       against 53.0 by double injection.
     - medium
     - Double injection at a gate with every device in place, at 0.3 V, 10 mV under the knee
       and 2.1 V, at codes 0, 16 and 31.
     - stab bench, and a unit test on a two-pole loop with a known 45.06 degree margin.
   * - 10
     - The output common mode at 0.3 V stood 0.7 dB over the differential output at tt, because
       the balun's common mode was only 12 dB under its differential output and the MOS tails
       pass it in full.
     - medium
     - A four-emitter balun tail, 30 dB of balun balance.
     - ac bench, project row cm_margin (15.7 dB at the fast corner). The stab bench takes mu
       with the output common mode ended in 25 ohm and left on 0.2 pF.
   * - 11
     - The 9.6 pF cascode-base MIM exceeded the 75 x 75 um that one MIM may hold.
     - medium
     - Two 56.6 x 56.6 um devices in the schematic and the layout. The larger parking
       capacitors in bias are split the same way.
     - drc of main_amp (signoff/main_amp.toml).
   * - 12
     - The detector threshold sat at 100.6 mV a side, 1 dB over the -8 dBm target, and the
       sensor rows at 4 dB could not see it.
     - high
     - xrth from 9.8 to 7.5 um, for a crossing at 89.9 mV a side.
     - sensor bench, which sets the tone from its own AC run 0.5 dB either side of the target
       (sensor_below and sensor_above rows).
   * - 13
     - The canceller fault patched cells/canceller.sp, which the drawn canceller's extraction
       no longer reads.
     - high
     - The same slip is planted in the top level (xcanc with xp and xn swapped).
     - faults check, gcr row.
   * - 14
     - Codes 0 and 31 could not bracket the 10.0 dB target: at 27 C the fast part pinned at code
       0 and the slow part at 2.375 V reached only 9.5 dB at code 31.
     - high
     - The DAC scales I_T by (20 + code)/36 and the balun loads stay at 40 ohm.
     - reach bench, project rows reach_low and reach_high at every corner at 27 C and both
       supplies (least 0.80 and 0.89 dB).

Review of the second-release changes
------------------------------------

The changes to the plan (trim DAC law, gain centre, four-emitter balun tail, parking of the
balun, v_cas and v_bal) went to one reviewer who had no part in them, with the specification, the
plan and a description of the changes and their simulated figures. The reviewer worked each case
by hand and ran no simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - With code 16 about 1.3 dB over the target, trimmed parts land at codes 4 to 10, where the
       step is up to 0.32 dB and the pairs at the -8 dBm trim level are 0.4 to 0.5 dB
       compressed at the fast corner. By hand the trim error reaches 1.16 dB at fast and
       2.625 V.
     - high
     - Open. Trimming a stage that does not compress (balun gain) with I_T held, or a trim
       budget redone at the landing codes, is the suggested fix.
     - Open: model bench, trim_model row at fast and both supplies, listed in
       ``signoff/pending``.
   * - 16
     - At disable, the balun load switches may close while the balun tail still runs, so the
       balun draws from v_cas and the cascode sees about 1.5 to 1.57 V by hand. The settled
       stress case measures 1.49 V at the fast corner.
     - high
     - The load, diode and tail switches change over only once a sense device on the tail base
       line has seen the tail fall to about 1 % of its current. The bench showed the worst
       device to be the balun tail, tied to v_bal at its working level, so the tail now follows
       v_bal through a 4 Mohm sink. v_cas parks at 0.75 vcc. The main tail's collapse needed no
       change of v_cas, because the balun no longer draws on the line.
     - stress bench, all three cases (vce_max row): 1.3837, 1.4316 and 1.4287 V at tt, slow
       and fast.
   * - 17
     - v_bal parked at 0.5 vcc is 0.42 V under its working level at ss, 2.375 V, -40 C, which
       can add about 18 ns to the wake-up.
     - medium
     - Not changed. An enable transient at the slow corner showed the PTAT core's mirror line,
       loaded by the 1 mA balun tail feed, as the larger term. The feed now has its own diode on
       the sink line. A park level of 0.55 vcc helped little in a block transient, and the balun
       tail no longer parks on v_bal, so the level could still be raised.
     - wake bench at the slow corner (wake row): 80.6 ns at 0.3 V and 84.6 ns at 2.1 V, within
       the 100 ns row but over the plan's 80 ns.
   * - 18
     - The larger v_cas capacitor needs more slew current at enable to keep the 30 ns line
       budget at the slow corner.
     - low
     - Not changed. With the mirror line mended the slow corner meets the wake row, and the
       remaining time at 0.3 V is in the converter chain, not in v_cas.
     - wake bench at the slow corner.
   * - 19
     - After a supply ramp v_ce stays near 0.62 vcc for several microseconds, and no wake case
       starts from that state.
     - low
     - Open. A wake case enabled 1 us after a ramp, and v_ce parking capacitors that divide
       the ramp to 0.40 vcc.
     - Listed in ``signoff/pending``.
   * - 20
     - The reach rows are held at the aligned corners only, and a mixed crossing can move the
       gain by about 0.4 dB.
     - medium
     - The reach bench belongs in the crossings run. With the balun loads at 52 ohm the aligned
       corners give reach_high 0.74 dB (slow, 2.375 V) and reach_low 1.08 dB (fast, 2.625 V),
       only 0.24 and 0.58 dB over the 0.5 dB rows, so a crossing that moves the gain by 0.4 dB
       may still break reach_high.
     - Open: ``make crossings`` includes the reach bench but was not run, listed in
       ``signoff/pending``.

Review of the second release's landing, and of the plan changes that close it
------------------------------------------------------------------------------

These cases came from the review of the landed second release and from the review of the plan
changes that followed it (the cases 27 to 30 of the same reviews concern the trim and are
entered with the trim work). Each was fixed in the circuit or the benches, and the table names
the run that covers it. "CI run" is the clean-clone ``.ci/run`` of dfbdf2b (148.4 CPU-minutes, SIGNOFF OPEN).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - Every operating point of the whole macro took 1700 to 3200 Newton iterations, so CI took
       448.7 CPU-minutes against 115. With cal low the sensor's Nx=1 and Nx=2 HBTs carry no
       current and cannot leave the junction start.
     - high
     - Within a run, the first solve of a condition is written (``wrnodev``, or a DC sweep as
       an ASCII raw file) and scripts/nodeset.py gives every node of it as a ``.nodeset`` to the
       other analyses of the same condition. The parked HBTs are flagged off for those solves
       where cal is low. The ac sweep, the sensor, p1db and every stab deck use it, and every
       bench prints its Newton iterations.
     - CI run: seeded AC points take 13 iterations and the cost table in the README gives each
       bench's cold and seeded operating points. Unit tests of scripts/nodeset.py.
   * - 24
     - An iteration cost 8.6 ms on the extracted core against 4.5 ms on the schematic, because
       the drawn tails extracted as 480 finger devices.
     - medium
     - The tail units are drawn with four 28 um fingers instead of twelve of 9.33 um, so each
       tail extracts as 80 devices. Every unit stays a separate instance, so the gcr samples see
       the same mismatch as before.
     - signoff run of main_amp.toml and canceller.toml (DRC, LVS, own bench) in the CI run;
       gcr row with its samples in the CI run.
   * - 25
     - Above the knee xqb sat at a VCE near 60 mV and the remainder and canceller lines at zero
       current, so the loop decks at fast and -40 C timed out, a sweep of V_CTRL to vcc lost
       its operating point, and a step down from 2.1 V settled in 50 ns.
     - high
     - A floor current I_F keeps the canceller reference at N·max(I_R - I_E, I_F), and a
       follower from a replica of xpf holds xqb out of saturation.
     - loop_stability_fast_cold row in the CI run (60.8 deg); vctrl_sweep_fast_cold row (no
       point lost from 0 V to vcc at fast, 2.375 V, -40 C); doc/vctrl_step.png (35.4 ns down,
       39.0 ns up at tt).
   * - 26
     - The canceller fault was aimed at the gcr row, so signoff reran 30 samples at three
       corners, 180 operating points.
     - medium
     - The same slip now fails the project row gcr_nominal, the gcr bench at tt without
       samples (two AC points).
     - faults check of the CI run (the fault run took 0.3 CPU-minutes against about 40 before).
   * - 31
     - The nodeset rule shortens only repeated solves, and every run still starts cold.
     - high
     - The bias one-shot now differentiates en_h, so its node rests at gnd and no longer
       changes state along the gmin path (a cold solve took 1117 to 1249 iterations against
       1306 to 1635). Fewer extracted devices cut the cost of every iteration. The fault runs
       on two operating points. The README's CI table gives every bench's runs, cold and seeded
       operating points, time points and CPU-minutes, summing to the run's total.
     - CI run: the gcr bench's 182 operating points are still cold; the README's cost table. The plan's 115 CPU-minutes are missed (148.4), listed in
       ``signoff/pending``.
   * - 32
     - A condition defined without en, cal and the tone would let the wake bench seed its
       en-edge run from the en-high point and read about 12 ns.
     - high
     - A condition is one state of every source. No power-down start is seeded: the wake,
       stress, system, startup and supply runs start cold from their own power-down state. The
       sensor and p1db seed only analyses of their own condition (the tone is zero at the
       operating point whatever its amplitude).
     - wake and stress benches in the CI run; the notes of each seeded bench.
   * - 33
     - A 20-unit tail merged into one device with m reads 4.5 times the length mismatch.
     - medium
     - No unit was merged. The tails, the mirrors that set N and I_R, the trim DAC and the
       comparator stay separate instances, and only the drawn fingers changed.
     - gcr row with its 30 samples a corner in the CI run.
   * - 34
     - e = min(1, ...) gives I_C = 0 at 2.1 V, and V_CTRL above 2.1 V had no bench.
     - medium
     - The floor clamps e at 1 - 2N·I_F/I_T (about -0.04 dB of maximum gain at the slow
       corner), and the vsweep bench sweeps V_CTRL from 0 V to vcc.
     - vctrl_sweep_fast_cold row and stab at fast and -40 C in the CI run.

Trim accuracy
-------------

The cases 27 to 30 of the same reviews concern the trim. Each was fixed in the blocks, and the
table names the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - At the -18 dBm tone the pairs are 0.2 to 0.5 dB compressed, so a threshold set for -8 dBm
       of output leaves the small-signal S21 that much over 10.0 dB.
     - high
     - The threshold is set for the output that a part with 10.0 dB of small-signal S21 gives at
       the tone, compression included, about 0.1 dB over it. The sensor bench aims the tone at
       the outputs of a 9.5 dB and a 10.5 dB part and prints the compression at codes 0, 16 and
       31.
     - sensor_below, sensor_above, sensor_level_low and sensor_level_high rows in the CI run;
       the trim budget table in the design notes.
   * - 28
     - With I_T scaled by (20 + code)/36 the steps reach 0.32 dB at codes 4 to 10, where fast
       parts land.
     - high
     - Open. A DAC of coarse and fine mirror ratios in product, tapered, gave steps of 0.225 to
       0.231 dB and reach of 1.09 dB or more at every process and supply (extracted), but a cold
       operating point of the stab bench at tt and code 0 was lost with it, so it is not in the
       cells.
     - Open: listed in ``signoff/pending`` (trim_budget).
   * - 29
     - The comparator's offset was about 1.3 mV sigma against 0.6 mV.
     - medium
     - A MOS input pair of eight 120 um by 1 um devices a side and a second gain stage ahead of
       the latch.
     - comparator_offset row, 30 samples at tt, slow and fast (sigma) in the CI run.
   * - 30
     - The trim budget reached about 1.2 dB at ff, 2.625 V, with a stale 0.83 dB row in the plan.
     - high
     - Each term measured at every process and supply at 27 C, the threshold's supply
       dependence removed from the detector bias, and the comparator above. With the DAC of case
       28 the budget closed at 0.44 dB; with the DAC in the cells it is open.
     - Open: the trim budget table in the design notes; trim_model and trim_tt, which wait for
       the model and trim_sar; listed in ``signoff/pending`` (trim_budget).

Wake after a packet gap and enable stress
-----------------------------------------

Two faults found after the second release, each with its fix and the run that covers it (the
clean-clone ``.ci/run`` of 78febab).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - After 2 us of power-down, slow corner, V_CTRL = 0.3 V, the gain left its band again until
       171 to 195 ns.
     - high
     - 0.6 pF on the clamp follower's gate, whose slow charging coupled into ir_b.
     - wake_after_gap row.
   * - 36
     - en rising at V_CTRL = 0.3 V, slow corner, codes 23 and 31: xqa reached 1.51 to 1.54 V
       VCE as the reference loop closed.
     - high
     - 20 kohm bleed on pair_e, so the loop closes without overshoot.
     - enable_low_gain stress cases.
