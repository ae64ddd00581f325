ota_loop: differential and common-mode loop gain of the OTA in the amplify phase

.include ../cells/ota.spice

* SUPPLIES AND REFERENCES
vsup vdd 0 {vdd}
vota vdda 0 {vdd}
iref vdda ibias 20u
vrp vrp_src 0 0.85
rrp vrp_src vrefp 20
vrn vrn_src 0 0.35
rrn vrn_src vrefn 20
vcms vcm_src 0 0.6
rcm vcm_src vcm 20

* OTA, CMFB held in its p2 state
* The core and its CMFB network are placed apart so that the loop can be broken
* at the core outputs, ahead of the sense capacitors.
xcore xn xp drvp drvn ibias cmfb cmref vdda 0 ota_core
xcmfb outp outn cmfb cmref vcm 0 vdd vdd 0 vdda 0 ota_cmfb

* LOOP BREAK
vbrkp outp drvp dc 0 ac 0
vbrkn outn drvn dc 0 ac 0
ibrkp 0 outp dc 0 ac 0
ibrkn 0 outn dc 0 ac 0

* FEEDBACK NETWORK, p HALF
xcfp xp fp cap_cmim w=9.08u l=9.08u
xcfp2 xp fp cap_cmim w=9.08u l=9.08u
xflpn fp vdd outp 0 sg13_lv_nmos w=4u l=0.3u ng=1
xflpp fp 0 outp vdd sg13_lv_pmos w=8u l=0.13u ng=2
xcs1p xp s1p cap_cmim w=9.08u l=9.08u
xcs2p xp s2p cap_cmim w=9.08u l=9.08u
xrs1p s1p 0 vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2
xrs2p s2p vdd vrefn 0 sg13_lv_nmos w=4u l=0.13u ng=1
xrstp xp 0 vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1
xwxp xp 0 cparasitic c=5f

* FEEDBACK NETWORK, n HALF
xcfn xn fn cap_cmim w=9.08u l=9.08u
xcfn2 xn fn cap_cmim w=9.08u l=9.08u
xflnn fn vdd outn 0 sg13_lv_nmos w=4u l=0.3u ng=1
xflnp fn 0 outn vdd sg13_lv_pmos w=8u l=0.13u ng=2
xcs1n xn s1n cap_cmim w=9.08u l=9.08u
xcs2n xn s2n cap_cmim w=9.08u l=9.08u
xrs1n s1n 0 vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2
xrs2n s2n vdd vrefn 0 sg13_lv_nmos w=4u l=0.13u ng=1
xrstn xn 0 vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1
xwxn xn 0 cparasitic c=5f

* NEXT-STAGE LOAD
xnsp outp vdd nsp 0 sg13_lv_nmos w=10u l=0.13u ng=2
xnspp outp 0 nsp vdd sg13_lv_pmos w=20u l=0.13u ng=4
xncp nsump nsp cap_cmim w=12.8u l=12.8u
xnrp nsump vdd vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1
xnsn outn vdd nsn 0 sg13_lv_nmos w=10u l=0.13u ng=2
xnsnp outn 0 nsn vdd sg13_lv_pmos w=20u l=0.13u ng=4
xncn nsumn nsn cap_cmim w=12.8u l=12.8u
xnrn nsumn vdd vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1
xwop outp 0 cparasitic c=30f
xwon outn 0 cparasitic c=30f

* BENCH-ONLY DC PATHS
* Each floating node gets a 100 Mohm path, open at crossover. 1 Tohm is too
* high here because the gate leakage of the input pair and of the CMFB pair
* would then move the nodes by tens of millivolts. The summing nodes sit at
* vrefn plus a quarter of the differential output, which closes the
* differential loop at DC with about the capacitive feedback factor and leaves
* no common-mode path through the input pair. The CMFB node sits at the output
* common mode less the charge that the refresh leaves on the sense capacitors
* (vcm - cmref).
bdcp dcp 0 v=v(vrefn)+0.5*(v(outp)-v(outn))
rdcp dcp xp 1e8
rdsp vrefn xp 1e8
bdcn dcn 0 v=v(vrefn)-0.5*(v(outp)-v(outn))
rdcn dcn xn 1e8
rdsn vrefn xn 1e8
bdcc dcc 0 v=0.5*(v(outp)+v(outn))-v(vcm)+v(cmref)
rdcc dcc cmfb 1e8

.control
op
let sum_cm = 0.5*(v(xp)+v(xn))
let out_cm = 0.5*(v(outp)+v(outn))
let cmfb_v = v(cmfb)
let cmref_v = v(cmref)
let ota_ua = -i(vota)*1e6
let sum_err_mv = abs(sum_cm-0.35)*1e3
let out_err_mv = abs(out_cm-0.6)*1e3
let opgood = (sum_err_mv lt 20) & (out_err_mv lt 10)
echo "sum_cm_v = $&sum_cm (switched stage 0.35)"
echo "out_cm_v = $&out_cm (switched stage 0.6)"
echo "cmfb_v = $&cmfb_v (cmref $&cmref_v)"
echo "ota_ua = $&ota_ua"

* differential loop, voltage then current injection
alter @vbrkp[acmag] = 1
alter @vbrkn[acmag] = 1
alter @vbrkn[acphase] = 180
ac dec 20 10 10g
let tv = -v(drvp)/v(outp)
alter @vbrkp[acmag] = 0
alter @vbrkn[acmag] = 0
alter @ibrkp[acmag] = 1
alter @ibrkn[acmag] = 1
alter @ibrkn[acphase] = 180
ac dec 20 10 10g
let ti = i(vbrkp)/(1-i(vbrkp))
let loop = (ac1.tv*ti-1)/(ac1.tv+ti+2)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf when loop_db=0
meas ac ph_dm find loop_ph when loop_db=0
meas ac gain_low find loop_db at=1e3
let ugf_mhz = ugf/1e6
let gain_db = gain_low
let pm_dm_deg = (180+ph_dm)*op1.opgood
echo "ugf_mhz = $&ugf_mhz"
echo "gain_db = $&gain_db"

* common-mode loop
alter @ibrkp[acmag] = 0
alter @ibrkn[acmag] = 0
alter @vbrkp[acmag] = 1
alter @vbrkn[acmag] = 1
alter @vbrkn[acphase] = 0
ac dec 20 10 10g
let tv = -v(drvp)/v(outp)
alter @vbrkp[acmag] = 0
alter @vbrkn[acmag] = 0
alter @ibrkp[acmag] = 1
alter @ibrkn[acmag] = 1
alter @ibrkn[acphase] = 0
ac dec 20 10 10g
let ti = i(vbrkp)/(1-i(vbrkp))
let loop = (ac3.tv*ti-1)/(ac3.tv+ti+2)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf_cm when loop_db=0
meas ac ph_cm find loop_ph when loop_db=0
let ugf_cm_mhz = ugf_cm/1e6
let pm_cm_deg = (180+ph_cm)*op1.opgood
echo "ugf_cm_mhz = $&ugf_cm_mhz"

if op1.opgood = 0
  echo "operating point misses the switched-stage levels, so both margins are printed as 0"
end
echo "pm_dm_deg = $&ac2.pm_dm_deg"
echo "pm_cm_deg = $&pm_cm_deg"
.endc
.end
