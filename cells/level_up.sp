.subckt level_up in out outb vcc vlogic gnd

* INPUT INVERTER
xpi inb in vlogic vlogic sg13_hv_pmos w=4u l=0.45u ng=2     ; fast rise from a 1.08 V rail
xni inb in gnd gnd sg13_hv_nmos w=1.5u l=0.45u ng=1

* PULL-DOWNS
xnd1 x in gnd gnd sg13_hv_nmos w=6u l=0.45u ng=2      ; overpowers xpl1 with 1.08 V on the gate
xnd2 xb inb gnd gnd sg13_hv_nmos w=6u l=0.45u ng=2

* CROSS-COUPLED LATCH
xpl1 x xb vcc vcc sg13_hv_pmos w=1.5u l=0.5u ng=1     ; stronger than xpl2 to favour x high at power-up
xpl2 xb x vcc vcc sg13_hv_pmos w=0.6u l=0.6u ng=1

* POWER-UP STATE
* With vlogic absent both pull-downs are off, so the latch alone decides the state. The gate
* capacitor lifts x with a vcc ramp and xnk then holds xb low, which leaves out low. Neither
* device conducts in a static state.
xcx vcc x vcc vcc sg13_hv_pmos w=2u l=2u ng=1
xnk xb x gnd gnd sg13_hv_nmos w=0.5u l=0.5u ng=1

* OUTPUT DRIVERS
xpb1 xb1 xb vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1
xnb1 xb1 xb gnd gnd sg13_hv_nmos w=0.8u l=0.45u ng=1
xpo out xb1 vcc vcc sg13_hv_pmos w=8u l=0.45u ng=4     ; 200 fF within 2 ns at the slow corner
xno out xb1 gnd gnd sg13_hv_nmos w=4u l=0.45u ng=2

xp1 x1 x vcc vcc sg13_hv_pmos w=0.8u l=0.45u ng=1
xn1 x1 x gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1       ; low threshold for the slow rise of x
xpob outb x1 vcc vcc sg13_hv_pmos w=8u l=0.45u ng=4
xnob outb x1 gnd gnd sg13_hv_nmos w=4u l=0.45u ng=2

.ends level_up
