ota_loop: differential and common-mode loop gain of the OTA in the amplify phase
.include ../cells/ota.spice
.include ../cells/sampler.spice
.include ../cells/bootstrap.spice
.include ../cells/mdac.spice
.include next_stage.spice
.include amplify_phase.spice

.control
op
let sum_cm = 0.5*(v(xp)+v(xn))
let out_cm = 0.5*(v(outp)+v(outn))
let cmfb_v = v(cmfb)
let cmref_v = v(cmref)
let ota_ua = -i(vota)*1e6
let tail_ua = abs(@n.xcore.xmt.nsg13_lv_pmos[ids])*1e6
let sum_err_mv = abs(sum_cm-0.35)*1e3
let out_err_mv = abs(out_cm-0.6)*1e3
let opgood = (sum_err_mv lt 20) & (out_err_mv lt 10)
echo "sum_cm_v = $&sum_cm (switched stage 0.35)"
echo "out_cm_v = $&out_cm (switched stage 0.6)"
echo "cmfb_v = $&cmfb_v (cmref $&cmref_v)"
echo "ota_ua = $&ota_ua"
echo "tail_ua = $&tail_ua"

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
wrdata loop_dm.txt loop_db loop_ph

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
wrdata loop_cm.txt loop_db loop_ph

if op1.opgood = 0
  echo "operating point misses the switched-stage levels, so both margins are printed as 0"
end
echo "pm_dm_deg = $&ac2.pm_dm_deg"
echo "pm_cm_deg = $&pm_cm_deg"
.endc
.end
