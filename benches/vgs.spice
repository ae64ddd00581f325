amendedsamplestage sampling-switch VGS over the input range
.include ../cells/sampler.spice
.include ../cells/bootstrap.spice
.include ../cells/clockgen.spice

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
* Four settling conversions at 0.6 V, then 0.35 V to 0.85 V in 50 mV steps on
* vinp with vinn mirrored about 0.6 V. Each step lands in the middle of p2.
vinp_src srcp 0 pwl(0 0.6 184n 0.60 185n 0.35 234n 0.35
+ 235n 0.40 284n 0.40 285n 0.45 334n 0.45
+ 335n 0.50 384n 0.50 385n 0.55 434n 0.55
+ 435n 0.60 484n 0.60 485n 0.65 534n 0.65
+ 535n 0.70 584n 0.70 585n 0.75 634n 0.75
+ 635n 0.80 684n 0.80 685n 0.85)
vinn_src srcn 0 pwl(0 0.6 184n 0.60 185n 0.85 234n 0.85
+ 235n 0.80 284n 0.80 285n 0.75 334n 0.75
+ 335n 0.70 384n 0.70 385n 0.65 434n 0.65
+ 435n 0.60 484n 0.60 485n 0.55 534n 0.55
+ 535n 0.50 584n 0.50 585n 0.45 634n 0.45
+ 635n 0.40 684n 0.40 685n 0.35)
rinp srcp vinp 25
rinn srcn vinn 25

xclock clk p1 p1b p1e p1eb pre preb p1d p1db p2 p2b p2e p2eb pc pcb vdd 0 clockgen
xsamp vinp vinn vrefn p1 p1b p1e p1eb pre preb p1d p1db
+ s1p s2p fp xp uap ubp chp clp s1n s2n fn xn uan ubn chn cln vdd 0 sampler

* PLATE LOADS IN P2
* Bench switches stand in for the MDAC at D = 0 and for the sub-ADC threshold
* switches: Cs units on the references, Cf on vcm (the held output) and the
* summing nodes on vrefn (the OTA's virtual ground). The comparator-side nodes
* float as they do in the stage.
.model plate_switch sw vt={vdd/2} vh=0.05 ron=100 roff=1e12
ss1p s1p vrefp p2 0 plate_switch
ss2p s2p vrefn p2 0 plate_switch
ssfp fp vcm p2 0 plate_switch
ssxp xp vrefn p2 0 plate_switch
ssap uap vrefp p2 0 plate_switch
ssbp ubp vrefn p2 0 plate_switch
ss1n s1n vrefp p2 0 plate_switch
ss2n s2n vrefn p2 0 plate_switch
ssfn fn vcm p2 0 plate_switch
ssxn xn vrefn p2 0 plate_switch
ssan uan vrefp p2 0 plate_switch
ssbn ubn vrefn p2 0 plate_switch

* The run starts from zero (uic) because the operating point of the clock
* generator with the floating bootstrap nodes does not converge at ss_cold.
.save v(vinp) v(vinn) v(xsamp.vgp) v(xsamp.vgn) v(p1db) v(vdd)
.tran 20p 735n uic

.control
run
let vgs_p = v(xsamp.vgp) - v(vinp)
let vgs_n = v(xsamp.vgn) - v(vinn)
let gap_p = v(vinp) - v(xsamp.vgp)
let gap_n = v(vinn) - v(xsamp.vgn)
let p1db_edge = 0.9 * v(vdd)[1]

* Conversion k tracks from (4 + k) 50 ns; VGS is read 0.1 ns before clk falls,
* which is before p1e falls at every corner.
let levels = 11
let k = 0
let low_p = 10
let high_p = -10
let low_n = 10
let high_n = -10
let precharge = 0
let track = 0
while k < levels
  let start = (4 + k) * 50n
  let settled_at = start + 24.9n
  meas tran vgs_p_k find vgs_p at=$&settled_at
  meas tran vgs_n_k find vgs_n at=$&settled_at
  if vgs_p_k < low_p
    let low_p = vgs_p_k
  end
  if vgs_p_k > high_p
    let high_p = vgs_p_k
  end
  if vgs_n_k < low_n
    let low_n = vgs_n_k
  end
  if vgs_n_k > high_n
    let high_n = vgs_n_k
  end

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

  * droop of vg - vin after the boost at 0.35, 0.6 and 0.85 V
  if (k = 0) | (k = 5) | (k = 10)
    let from = p1d_rise + 3n
    meas tran top_p max vgs_p from=$&from to=$&settled_at
    meas tran bottom_p min vgs_p from=$&from to=$&settled_at
    meas tran top_n max vgs_n from=$&from to=$&settled_at
    meas tran bottom_n min vgs_n from=$&from to=$&settled_at
    let deviations = vector(4)
    let deviations[0] = top_p - vgs_p_k
    let deviations[1] = vgs_p_k - bottom_p
    let deviations[2] = top_n - vgs_n_k
    let deviations[3] = vgs_n_k - bottom_n
    if vecmax(deviations) > track
      let track = vecmax(deviations)
    end
  end
  let k = k + 1
end

let dvgs_mv = (high_p - low_p) * 1e3
if high_n - low_n > high_p - low_p
  let dvgs_mv = (high_n - low_n) * 1e3
end
let vgs_low_v = low_p
if low_n < low_p
  let vgs_low_v = low_n
end
let vg_track_err_mv = track * 1e3
let precharge_err_mv = precharge * 1e3
echo "dvgs_mv = $&dvgs_mv"
echo "vgs_low_v = $&vgs_low_v"
echo "vg_track_err_mv = $&vg_track_err_mv"
echo "precharge_err_mv = $&precharge_err_mv"
.endc
.end
