.subckt detector outp outn det ref cal_h cal_hb ip_det vcc gnd

* BASE BIAS CHAIN
* ip_det flows through xrtop and xrth, so the replica bases sit I_PTAT*R_th above the detector
* bases. The decoupling goes to vcc so the bases follow the rail.
xrtop vcc vbr gnd rppd w=0.5u l=16u b=0                 ; keeps VCE near 0.8 V
xrth vbr vbs gnd rppd w=0.5u l=7.5u b=0                 ; threshold, set for a crossing at 89.9 mV a side, half a trim step over -8 dBm
xpip ip_det cal_hb vbs vcc sg13_hv_pmos w=2u l=0.45u ng=1
xcbr vbr vcc cap_cmim w=10u l=10u
xcbs vbs vcc cap_cmim w=10u l=10u

* DETECTOR PAIR
xcinp outp bp cap_cmim w=14u l=14u                     ; large against the base capacitance to limit signal loss
xcinn outn bn cap_cmim w=14u l=14u
xrbp bp vbs gnd rppd w=0.5u l=19u b=0
xrbn bn vbs gnd rppd w=0.5u l=19u b=0
xq1_1 vcc bp det gnd npn13G2 Nx=1      ; four per side halve the area mismatch
xq1_2 vcc bp det gnd npn13G2 Nx=1
xq1_3 vcc bp det gnd npn13G2 Nx=1
xq1_4 vcc bp det gnd npn13G2 Nx=1
xq2_1 vcc bn det gnd npn13G2 Nx=1
xq2_2 vcc bn det gnd npn13G2 Nx=1
xq2_3 vcc bn det gnd npn13G2 Nx=1
xq2_4 vcc bn det gnd npn13G2 Nx=1
xchd det gnd cap_cmim w=28u l=28u                      ; about 1 mV ripple at 10.4 GHz
xrtd det td gnd rppd w=0.5u l=70u b=0                   ; about 40 uA tail
xntd td cal_h gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1

* REPLICA
xrb3 b3 vbr gnd rppd w=0.5u l=19u b=0
xrb4 b4 vbr gnd rppd w=0.5u l=19u b=0
xq3_1 vcc b3 ref gnd npn13G2 Nx=1
xq3_2 vcc b3 ref gnd npn13G2 Nx=1
xq3_3 vcc b3 ref gnd npn13G2 Nx=1
xq3_4 vcc b3 ref gnd npn13G2 Nx=1
xq4_1 vcc b4 ref gnd npn13G2 Nx=1
xq4_2 vcc b4 ref gnd npn13G2 Nx=1
xq4_3 vcc b4 ref gnd npn13G2 Nx=1
xq4_4 vcc b4 ref gnd npn13G2 Nx=1
xchr ref gnd cap_cmim w=28u l=28u
xrtr ref tr gnd rppd w=0.5u l=70u b=0
xntr tr cal_h gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1

* STANDBY PARKING
* With cal low every HBT node is parked at vcc, so no junction sees more than the operating
* VCE on either edge. det and ref then sit at vcc, which the comparator relies on.
xppd det cal_h vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1
xppr ref cal_h vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1

.ends detector
