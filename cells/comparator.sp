.subckt comparator det ref clk_h clk_hb cal_h cal_hb ip_cmp out vcc gnd

* CURRENT REFERENCE
xpr0 pg pg vcc vcc sg13_hv_pmos w=8u l=1u ng=2        ; keeps ip_cmp above 1.0 V at the slow corner
xpsw ip_cmp cal_hb pg vcc sg13_hv_pmos w=2u l=0.45u ng=1
xppg pg cal_h vcc vcc sg13_hv_pmos w=0.5u l=0.45u ng=1
xpr1 nb pg vcc vcc sg13_hv_pmos w=16u l=1u ng=4       ; 2 x ip_cmp, fast wake of nb
xnr0 nb nb gnd gnd sg13_hv_nmos w=2u l=1u ng=2
xnpk nb cal_hb gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1   ; stops the tail before the cascode bases fall

* CASCODE BIAS
xpcs rc cal_hb vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1
xrcas rc vcas gnd rppd w=0.5u l=57u b=0                 ; vcas about 0.3 V below vcc
xncas vcas nb gnd gnd sg13_hv_nmos w=1u l=1u ng=1

* PREAMPLIFIER
* An MOS pair, because the kit draws the area of every HBT instance with 10 % sigma whatever its
* Nx, so an HBT pair would need about 80 devices a side for 0.45 mV at 85 C.
xm1_1 c1 det te gnd sg13_hv_nmos w=120u l=1u ng=20      ; 120 um2 each, 960 um2 a side
xm1_2 c1 det te gnd sg13_hv_nmos w=120u l=1u ng=20
xm1_3 c1 det te gnd sg13_hv_nmos w=120u l=1u ng=20
xm1_4 c1 det te gnd sg13_hv_nmos w=120u l=1u ng=20
xm1_5 c1 det te gnd sg13_hv_nmos w=120u l=1u ng=20
xm1_6 c1 det te gnd sg13_hv_nmos w=120u l=1u ng=20
xm1_7 c1 det te gnd sg13_hv_nmos w=120u l=1u ng=20
xm1_8 c1 det te gnd sg13_hv_nmos w=120u l=1u ng=20

xm2_1 c2 ref te gnd sg13_hv_nmos w=120u l=1u ng=20
xm2_2 c2 ref te gnd sg13_hv_nmos w=120u l=1u ng=20
xm2_3 c2 ref te gnd sg13_hv_nmos w=120u l=1u ng=20
xm2_4 c2 ref te gnd sg13_hv_nmos w=120u l=1u ng=20
xm2_5 c2 ref te gnd sg13_hv_nmos w=120u l=1u ng=20
xm2_6 c2 ref te gnd sg13_hv_nmos w=120u l=1u ng=20
xm2_7 c2 ref te gnd sg13_hv_nmos w=120u l=1u ng=20
xm2_8 c2 ref te gnd sg13_hv_nmos w=120u l=1u ng=20
xntail te nb gnd gnd sg13_hv_nmos w=15u l=1u ng=15     ; 15 x ip_cmp, short so nb charges within a few ns
xq3 pa vcas c1 gnd npn13G2 Nx=2
xq4 pb vcas c2 gnd npn13G2 Nx=2
xrla vcc pa gnd rppd w=2u l=60u b=0                     ; gain about 15, 0.5 to 0.7 V drop
xrlb vcc pb gnd rppd w=2u l=60u b=0

* SECOND STAGE
* A gain of about 7 ahead of the latch, whose own offset is about 8 mV.
xntail2 t2 nb gnd gnd sg13_hv_nmos w=10u l=1u ng=10    ; 10 x ip_cmp
xm3 qa pb t2 gnd sg13_hv_nmos w=80u l=0.5u ng=16         ; 1.6 mV sigma, a tenth of it at the input
xm4 qb pa t2 gnd sg13_hv_nmos w=80u l=0.5u ng=16
xr2a vcc qa gnd rppd w=1u l=30u b=0                     ; about 0.4 V drop
xr2b vcc qb gnd rppd w=1u l=30u b=0
xcqa vcc qa cap_cmim w=6u l=6u                         ; absorbs latch kickback and detector ripple
xcqb vcc qb cap_cmim w=6u l=6u

* STANDBY PARKING
* With cal low the tail, both pair collectors and the cascode bases are tied to det, which the
* detector parks at vcc. Parking at vcc instead would put the full rail across the pair while
* the tail node falls on the enable edge.
xpte te cal_h det vcc sg13_hv_pmos w=2u l=0.45u ng=1
xpc1 c1 cal_h det vcc sg13_hv_pmos w=2u l=0.45u ng=1
xpc2 c2 cal_h det vcc sg13_hv_pmos w=2u l=0.45u ng=1
xpcv vcas cal_h det vcc sg13_hv_pmos w=0.5u l=1u ng=1   ; slow, so the cascodes never see reverse VBE

* STROBE GATING
xpk1 ck1 clk_hb vcc vcc sg13_hv_pmos w=4u l=0.45u ng=2
xpk2 ck cal_hb ck1 vcc sg13_hv_pmos w=4u l=0.45u ng=2
xnk1 ck clk_hb gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xnk2 ck cal_hb gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1

* LATCH
xnt tn ck gnd gnd sg13_hv_nmos w=4u l=0.45u ng=2
xna xa qb tn gnd sg13_hv_nmos w=16u l=1u ng=8          ; large area for offset
xnb xb qa tn gnd sg13_hv_nmos w=16u l=1u ng=8
xnla oa ob xa gnd sg13_hv_nmos w=4u l=1u ng=2
xnlb ob oa xb gnd sg13_hv_nmos w=4u l=1u ng=2
xpla oa ob vcc vcc sg13_hv_pmos w=4u l=1u ng=2
xplb ob oa vcc vcc sg13_hv_pmos w=4u l=1u ng=2
xppa oa ck vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1
xppb ob ck vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1
xpxa xa ck vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1
xpxb xb ck vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1

* LATCH BUFFERS
xpsa sa oa vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1       ; equal loads on oa and ob
xnsa sa oa gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1
xpsb sb ob vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1
xnsb sb ob gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1

* HOLD LATCH
xpq1 q1 sb vcc vcc sg13_hv_pmos w=3u l=0.45u ng=1
xpq2 q2 qn q1 vcc sg13_hv_pmos w=3u l=0.45u ng=1
xpq3 q cal_hb q2 vcc sg13_hv_pmos w=3u l=0.45u ng=1
xnq1 q sb gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1
xnq2 q qn gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1
xnq3 q cal_hb gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1
xpn1 qn1 sa vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
xpn2 qn q qn1 vcc sg13_hv_pmos w=2u l=0.45u ng=1
xnn1 qn sa gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1
xnn2 qn q gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1

* OUTPUT DRIVER
xpo out qn vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
xno out qn gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1

.ends comparator
