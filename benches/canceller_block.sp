SEMPER-DRIVE canceller pair alone, differential transconductance at 5.2 GHz
.include ../cells/canceller.sp

* SUPPLY AND BIAS
* v_ce is one V_BE plus 0.45 V from a kit diode, as in the main pair's block bench. The tail
* reference is one unit at 0.5 mA, so the pair runs at 10 mA, its share at the bottom of the
* control range.
vvcc vcc 0 dc {vdd}
ice vcc ce_top dc 300u
xrce ce_top ce_mid 0 rppd w=1u l=5.8u b=0
xqce ce_mid ce_mid 0 0 npn13G2 Nx=1
xcce ce_top 0 cap_cmim w=20u l=20u
vce_probe ce_top v_ce dc 0
itail vcc vb_tail dc 500u
xmref vb_tail vb_tail 0 0 sg13_hv_nmos w=112u l=1u ng=4
xctail vb_tail 0 cap_cmim w=20u l=20u

* SOURCE AND COLLECTOR LOADS
* About 40 ohm a side, as the balun drives. Each collector sees 25 ohm to a rail one V_BE
* under v_cas, close to the cascode emitter that it drives in the macro.
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
xrsp sp inp 0 rppd w=10u l=1.54u b=0
xrsn sn inn 0 rppd w=10u l=1.54u b=0
vrail rail 0 dc 1.2
xrxp rail xp_sense 0 rppd w=10u l=0.96u b=0
xrxn rail xn_sense 0 rppd w=10u l=0.96u b=0
vixp xp_sense xp dc 0
vixn xn_sense xn dc 0

xdut inp inn xp xn v_ce vb_tail 0 canceller

.control
set num_threads=1
ac lin 1 5.2e9 5.2e9
let gm_ms = 1000*abs(i(vixp)-i(vixn))/abs(v(sp)-v(sn))
print gm_ms
rusage totiter tranpoints
shell python3 $ROOT/scripts/cputime.py
.endc
.end
