SEMPER-DRIVE main pair and cascode alone, differential gain at 5.2 GHz
.include ../cells/main_amp.sp

* SUPPLY AND BIAS
* v_cas is two V_BE plus 0.25 V and v_ce one V_BE plus 0.45 V, taken from kit diodes, so both
* follow the pair over temperature as the bias block's lines do. The tail reference is one
* tail unit at 1 mA, which the 20 units copy to 20 mA.
vvcc vcc 0 dc {vdd}
icas vcc cas_top dc 200u
xrcas cas_top cas_mid 0 rppd w=1u l=4.8u b=0
xqcas1 cas_mid cas_mid cas_low 0 npn13G2 Nx=1
xqcas2 cas_low cas_low 0 0 npn13G2 Nx=1
xccas_feed cas_top 0 cap_cmim w=20u l=20u
vcas_probe cas_top v_cas dc 0
ice vcc ce_top dc 300u
xrce ce_top ce_mid 0 rppd w=1u l=5.8u b=0
xqce ce_mid ce_mid 0 0 npn13G2 Nx=1
xcce ce_top 0 cap_cmim w=20u l=20u
vce_probe ce_top v_ce dc 0
itail vcc vb_tail dc 1m
xmref vb_tail vb_tail 0 0 sg13_hv_nmos w=112u l=1u ng=4
xctail vb_tail 0 cap_cmim w=20u l=20u

* SOURCE AND LOAD
* About 40 ohm a side, as the balun drives, and the next stage's 100 ohm with 0.2 pF a side.
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
xrsp sp inp 0 rppd w=10u l=1.54u b=0
xrsn sn inn 0 rppd w=10u l=1.54u b=0
xrload outp outn 0 rppd w=10u l=3.85u b=0
xcload_p outp 0 cap_cmim w=11.55u l=11.55u
xcload_n outn 0 cap_cmim w=11.55u l=11.55u

xdut inp inn outp outn xp xn v_ce v_cas vb_tail vcc 0 main_amp

.control
set num_threads=1
ac lin 1 5.2e9 5.2e9
let gain_db = db((v(outp)-v(outn))/(v(sp)-v(sn)))
print gain_db
rusage totiter tranpoints
shell python3 $ROOT/scripts/cputime.py
.endc
.end
