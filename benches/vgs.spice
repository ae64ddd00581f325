amendedsamplestage sampling-switch VGS over the input range
.include ../cells/sampler.spice
.include ../cells/bootstrap.spice
.include ../cells/clockgen.spice
.include ../cells/mdac.spice
.include ../cells/subadc.spice

* SUPPLY AND REFERENCES THROUGH 20 OHM
vsupply vdd 0 {vdd}
vrefp_src refp_src 0 0.85
vrefn_src refn_src 0 0.35
vcm_src cm_src 0 0.6
rrefp refp_src vrefp 20
rrefn refn_src vrefn 20
rcm cm_src vcm 20

* CLOCK THROUGH 50 OHM
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
rclk clk_src clk 50

* INPUT LEVELS THROUGH 25 OHM
* One settling conversion at 0.6 V, then 0.35 V to 0.85 V in 50 mV steps on
* vinp with vinn mirrored about 0.6 V. Each step lands in the middle of p2.
* A second settling conversion changed dvgs_mv and precharge_err_mv by under
* 0.001 mV at ff_cold, so one is enough.
vinp_src srcp 0 pwl(0 0.6 34n 0.60 35n 0.35 84n 0.35
+ 85n 0.40 134n 0.40 135n 0.45 184n 0.45
+ 185n 0.50 234n 0.50 235n 0.55 284n 0.55
+ 285n 0.60 334n 0.60 335n 0.65 384n 0.65
+ 385n 0.70 434n 0.70 435n 0.75 484n 0.75
+ 485n 0.80 534n 0.80 535n 0.85)
vinn_src srcn 0 pwl(0 0.6 34n 0.60 35n 0.85 84n 0.85
+ 85n 0.80 134n 0.80 135n 0.75 184n 0.75
+ 185n 0.70 234n 0.70 235n 0.65 284n 0.65
+ 285n 0.60 334n 0.60 335n 0.55 384n 0.55
+ 385n 0.50 434n 0.50 435n 0.45 484n 0.45
+ 485n 0.40 534n 0.40 535n 0.35)
rinp srcp vinp 25
rinn srcn vinn 25

xclock clk p1 p1b p1e p1eb pre preb p1d p1db p2 p2b p2e p2eb pc pcb vdd 0 clockgen
xsamp vinp vinn vrefn p1 p1b p1e p1eb pre preb p1d p1db
+ s1p s2p fp xp uap ubp chp clp s1n s2n fn xn uan ubn chn cln vdd 0 sampler

* PLATE LOADS IN P2
* The MDAC at D = 0 (selhn and sellp follow p2) with its outputs held at vcm,
* and the sub-ADC with its own threshold switches and comparators. Its
* selects are left open, since the MDAC's are held.
xmdac s1p s2p fp s1n s2n fn voutp voutn vrefp vrefn vcm p1 p1b p2 p2b
+ 0 vdd p2 p2b p2 p2b 0 vdd vdd 0 mdac
rholdp cm_src voutp 20
rholdn cm_src voutn 20
xsub chp chn clp cln uap ubp uan ubn vrefp vrefn p1 p1b p2 p2b pc pcb
+ selhp selhpb selhn selhnb sellp sellpb selln sellnb dh dl vdd 0 subadc

* The run starts from zero (uic) because the operating point of the clock
* generator with the floating bootstrap nodes does not converge at ss_cold.
.save v(vinp) v(vinn) v(xsamp.vgp) v(xsamp.vgn) v(p1db) v(vdd)
.save v(p1) v(p1e) v(pre) v(p1d) v(p2) v(p2e) v(pc)
* Trapezoidal integration takes about a quarter less time than gear here, and
* moved dvgs_mv at tt by 0.05 mV.
.options method=trap
* reltol 3e-4 takes a third off the run and moved dvgs_mv by at most 0.06 mV
* and precharge_err_mv by at most 0.18 mV at tt, ss_cold and ff_cold. 1e-3
* moved precharge_err_mv by 0.76 mV, and steps longer than the print step miss
* the peaks of vg_track_err_mv.
.options reltol=3e-4 klu
.tran 100p 585n uic

.control
run
let vgs_p = v(xsamp.vgp) - v(vinp)
let vgs_n = v(xsamp.vgn) - v(vinn)
let gap_p = v(vinp) - v(xsamp.vgp)
let gap_n = v(vinn) - v(xsamp.vgn)
let p1db_edge = 0.9 * v(vdd)[1]

* Conversion k tracks from (1 + k) 50 ns. VGS is read 0.1 ns before clk falls,
* which is before p1e falls at every corner, and the boost step 3 ns after p1d.
let levels = 11
let settled = vector(22)
let boosted = vector(22)
let k = 0
let precharge = 0
let track = 0
while k < levels
  let start = (1 + k) * 50n
  let settled_at = start + 24.9n

  * precharge error just before p1d rises, taken on the earlier p1db edge
  meas tran p1d_rise when v(p1db)=$&p1db_edge fall=1 td=$&start
  let before = p1d_rise - 10p
  meas tran gap_p_k find gap_p at=$&before
  meas tran gap_n_k find gap_n at=$&before
  if abs(gap_p_k) > precharge
    let precharge = abs(gap_p_k)
  end
  if abs(gap_n_k) > precharge
    let precharge = abs(gap_n_k)
  end

  let boost_at = p1d_rise + 3n
  meas tran boost_p_k find vgs_p at=$&boost_at
  meas tran boost_n_k find vgs_n at=$&boost_at
  meas tran vgs_p_k find vgs_p at=$&settled_at
  meas tran vgs_n_k find vgs_n at=$&settled_at
  let settled[k] = vgs_p_k
  let settled[k + levels] = vgs_n_k
  let boosted[k] = boost_p_k
  let boosted[k + levels] = boost_n_k

  * droop of VG - VIN over the rest of the track
  meas tran top_p max vgs_p from=$&boost_at to=$&settled_at
  meas tran bottom_p min vgs_p from=$&boost_at to=$&settled_at
  meas tran top_n max vgs_n from=$&boost_at to=$&settled_at
  meas tran bottom_n min vgs_n from=$&boost_at to=$&settled_at
  let deviations = vector(4)
  let deviations[0] = top_p - vgs_p_k
  let deviations[1] = vgs_p_k - bottom_p
  let deviations[2] = top_n - vgs_n_k
  let deviations[3] = vgs_n_k - bottom_n
  if vecmax(deviations) > track
    let track = vecmax(deviations)
  end
  let k = k + 1
end

* each half over its own levels
let half_p = settled[0,10]
let half_n = settled[11,21]
let boost_half_p = boosted[0,10]
let boost_half_n = boosted[11,21]
let dvgs_mv = 1e3 * (vecmax(half_p) - vecmin(half_p))
if vecmax(half_n) - vecmin(half_n) > vecmax(half_p) - vecmin(half_p)
  let dvgs_mv = 1e3 * (vecmax(half_n) - vecmin(half_n))
end
let boost_step_mv = 1e3 * (vecmax(boost_half_p) - vecmin(boost_half_p))
if vecmax(boost_half_n) - vecmin(boost_half_n) > vecmax(boost_half_p) - vecmin(boost_half_p)
  let boost_step_mv = 1e3 * (vecmax(boost_half_n) - vecmin(boost_half_n))
end
let vgs_low_v = vecmin(settled)
let vg_track_err_mv = track * 1e3
let precharge_err_mv = precharge * 1e3
echo "dvgs_mv = $&dvgs_mv"
echo "boost_step_mv = $&boost_step_mv"
echo "vgs_low_v = $&vgs_low_v"
echo "vg_track_err_mv = $&vg_track_err_mv"
echo "precharge_err_mv = $&precharge_err_mv"

* PHASE ORDER IN THE LAST CONVERSION
* The same figures as the stage bench, so the clock generator can be checked
* on this shorter run at corners outside the sign-off set.
let half = 0.5 * v(vdd)[1]
let track = levels * 50n
let amplify = track + 20n
meas tran p2e_lead trig v(p2e) val=$&half fall=1 td=$&track targ v(p2) val=$&half fall=1 td=$&track
meas tran gap_rise trig v(p2) val=$&half fall=1 td=$&track targ v(p1) val=$&half rise=1 td=$&track
meas tran gap_fall trig v(p1) val=$&half fall=1 td=$&amplify targ v(p2) val=$&half rise=1 td=$&amplify
meas tran p1e_lead trig v(p1e) val=$&half fall=1 td=$&amplify targ v(p1) val=$&half fall=1 td=$&amplify
meas tran pre_gap trig v(pre) val=$&half fall=1 td=$&track targ v(p1d) val=$&half rise=1 td=$&track
meas tran pc_delay trig v(p2) val=$&half rise=1 td=$&amplify targ v(pc) val=$&half rise=1 td=$&amplify
let p2e_lead_ns = p2e_lead * 1e9
let nonoverlap_ns = gap_rise * 1e9
if gap_fall < gap_rise
  let nonoverlap_ns = gap_fall * 1e9
end
let p1e_lead_ns = p1e_lead * 1e9
let pre_gap_ns = pre_gap * 1e9
let pc_delay_ns = pc_delay * 1e9
echo "p2e_lead_ns = $&p2e_lead_ns"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "p1e_lead_ns = $&p1e_lead_ns"
echo "pre_gap_ns = $&pre_gap_ns"
echo "pc_delay_ns = $&pc_delay_ns"
.endc
.end
