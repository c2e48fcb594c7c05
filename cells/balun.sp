.subckt balun rf_in outp outn v_bal vb_tail v_cas en_h vcc gnd

* INPUT TERMINATION AND COUPLING
xrterm rf_in gnd gnd rppd w=10u l=1.85u b=0           ; 50 ohm to gnd, 10 um wide for the input current density
xcin rf_in bin cap_cmim w=58u l=58u                     ; 5 pF, 6 ohm at 5.2 GHz against the 50 ohm port
xrb1 v_bal bin gnd rppd w=1u l=7.4u b=0                 ; 2 kohm bias feed, 40 times the port impedance
xrb2 v_bal bref gnd rppd w=1u l=7.4u b=0
xcref bref gnd cap_cmim w=58u l=58u                     ; AC ground for the reference base

* EMITTER-COUPLED PAIR
* Nx=4 at 0.5 mA an emitter keeps fT near its peak, and re of 7 ohm adds to the degeneration.
xq1 outp bin e1 gnd npn13G2 Nx=4
xq2 outn bref e2 gnd npn13G2 Nx=4
xre1 e1 tail gnd rppd w=10u l=0.8u b=0                  ; degeneration, sets vd/vin near 0 dB into the 40 ohm loads
xre2 e2 tail gnd rppd w=10u l=0.8u b=0

* TAIL, 4:1 FROM THE BIAS REFERENCE
* Four emitters at 1 mA each keep the tail's collector capacitance small. With 16 emitters the
* tail node was an AC ground at 5.2 GHz and the balun's common mode sat only 12 dB under its
* differential output.
xqt1 tail vb_tail gnd gnd npn13G2 Nx=2
xqt2 tail vb_tail gnd gnd npn13G2 Nx=2

* PARKING SEQUENCE
* At disable the load and tail switches change over only after the tail base line has fallen,
* because with the tail still running the balun would draw its 4 mA from v_cas. The sense device
* trips where an HBT on the same base carries 1 to 2 % of its working current, at every corner,
* so the delay follows the tail rather than a time constant. At enable en_h
* releases the loads at once. Waiting for the tail there left cm to the tail for about 1 ns at
* the fast corner, which put 1.61 V across the load diode.
xnsense parked vb_tail gnd gnd sg13_hv_nmos w=2u l=0.5u     ; trips near 1 % of the tail current against xpweak
xnen parked en_h gnd gnd sg13_hv_nmos w=1u l=0.5u
xpen park_feed en_h vcc vcc sg13_hv_pmos w=1u l=0.5u
xpweak parked gnd park_feed vcc sg13_hv_pmos w=0.5u l=4u   ; a few uA, so the sense device wins while the tail runs
xphold holding parked vcc vcc sg13_hv_pmos w=2u l=0.5u
xnhold holding parked gnd gnd sg13_hv_nmos w=1u l=0.5u

* TAIL PARKING
* In power-down the pair runs as a follower from v_bal into a 4 Mohm sink, so the tail sits one
* small-current V_BE (0.4 to 0.7 V) under the base line, whatever level v_bal parks at. v_bal
* stays near its working level (up to 1.54 V at -40 C) for microseconds after disable, and a
* tail tied to it or to any tap of the parking string, which the parked lines drag along, put
* 1.50 V across the tail devices. The switch sits on the tail side to keep the resistor's body
* capacitance off the tail node when enabled.
xnsink tail parked sink gnd sg13_hv_nmos w=1u l=0.5u
xrsink sink gnd gnd rhigh w=0.5u l=1470u b=0             ; 4 Mohm, 0.1 to 0.3 uA

* LOADS UNDER ONE V_BE
* A diode carries the common-mode drop so that it holds at the microamp currents of an enable edge.
xqd vcc diode_base cm gnd npn13G2 Nx=8                  ; 0.5 mA an emitter at 4 mA
xpdiode diode_base parked vcc vcc sg13_hv_pmos w=4u l=0.5u ; closes the diode from enable until the tail is off

* LOAD PARKING
* At nanoamps the diode drops only 0.16 V, and the collectors then wait near vcc while the tail
* pulls the emitters down at enable (1.87 V across the pair). In power-down the diode is opened
* and cm is held on the parked base line v_bal, 0.5 vcc, under its working level, so the
* collectors rise to it behind the diode at enable. Held on the parked cascode line (0.75 vcc,
* over its working level) cm was still high when the tail came on: 1.49 V across xq2 at slow.
xpshort diode_base holding cm vcc sg13_hv_pmos w=2u l=0.5u
xpcm cm holding v_bal vcc sg13_hv_pmos w=4u l=0.5u
xrl1 cm outp gnd rppd w=6u l=1.2u b=0                   ; 52 ohm, sets the gain so codes 0 and 31 bracket the trim target on the extracted core
xrl2 cm outn gnd rppd w=6u l=1.2u b=0
xcm cm gnd cap_cmim w=20u l=20u                         ; 0.6 pF, holds cm for common-mode residue

cw_in bin gnd 10f                                       ; estimated wire load
cw_outp outp gnd 15f                                    ; estimated wire load
cw_outn outn gnd 15f                                    ; estimated wire load
cw_tail tail gnd 10f                                    ; estimated wire load
.ends balun
