.subckt detector outp outn det ref cal_h cal_hb ip_det vcc gnd

* THRESHOLD CURRENT
* For a fixed amplitude the detector output V_T ln I0(a/V_T) falls with temperature, so a PTAT
* threshold moved the trip point from -2.3 dB at -40 C to +1.5 dB at 85 C. The threshold is
* therefore V_BE/R: the follower xmf holds the V_BE of xq_vbe across xrvbe, and that current
* flows down the base chain. The same resistor type sets R_th, so only V_BE's slope is left.
* The switch sees only vcc less the diode's VSG. At 2 um it starved the bias sink, whose current
* then followed vcc and moved the threshold by 1.1 mV (0.14 dB) from 2.375 to 2.625 V.
xpip ip_det cal_hb pg vcc sg13_hv_pmos w=4u l=0.45u ng=1
xpd pg pg vcc vcc sg13_hv_pmos w=8u l=1u ng=2           ; low VSG leaves the switch its overdrive
xpm cv pg vcc vcc sg13_hv_pmos w=8u l=1u ng=2           ; 10 uA PTAT into xq_vbe
xppg pg cal_h vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1   ; mirror off in standby
xq_vbe1 cv bv gnd gnd npn13G2 Nx=1                      ; four devices keep VCE = V_BE + V_GS near 1.1 V
xq_vbe2 cv bv gnd gnd npn13G2 Nx=1
xq_vbe3 cv bv gnd gnd npn13G2 Nx=1
xq_vbe4 cv bv gnd gnd npn13G2 Nx=1
xmf fd cv bv gnd sg13_lv_nmos w=20u l=1u ng=2           ; low threshold for the VCE above
xmc vbs vbs fd gnd sg13_hv_nmos w=10u l=1u ng=1         ; takes the chain's voltage off xmf
xrvbe bv gnd gnd rppd w=1u l=157.5u b=0                 ; about 20 uA, so the base chain settles in tens of ns
xccv cv gnd cap_cmim w=6u l=6u
xncv cv cal_hb gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1   ; parks the loop off in standby

* BASE BIAS CHAIN
* The threshold current flows through xrtop and xrth, so the replica bases sit I*R_th above the
* detector bases. The decoupling goes to vcc so the bases follow the rail.
xrtop vcc vbr gnd rppd w=1u l=15.5u b=0                 ; about 80 mV, keeps VCE near 0.9 V
xrth vbr vbs gnd rppd w=1u l=9.95u b=0                  ; trip 0.1 dB over the -8.31 dBm of a 10.0 dB part at the tone (tt, extracted core)
xcbr vbr vcc cap_cmim w=10u l=10u
xcbs vbs vcc cap_cmim w=10u l=10u

* DETECTOR PAIR
xcinp outp bp cap_cmim w=20u l=20u                     ; base capacitance takes about 3 % of the signal
xcinn outn bn cap_cmim w=20u l=20u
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
