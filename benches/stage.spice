amendedsamplestage whole stage, DC staircase
.include ../cells/stage.spice
.include next_stage.spice
.include stage_levels.spice

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias vdd ibias 20u

* REFERENCES THROUGH 20 OHM
vrefp_src refp_src 0 0.85
vrefn_src refn_src 0 0.35
vcm_src cm_src 0 0.6
rrefp refp_src vrefp 20
rrefn refn_src vrefn 20
rcm cm_src vcm 20

* INPUT THROUGH 25 OHM
rinp srcp vinp 25
rinn srcn vinn 25

* CLOCK THROUGH 50 OHM
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
rclk clk_src clk 50

xdut vinp vinn vrefp vrefn vcm ibias clk voutp voutn dh dl p2 p2e vdd 0 stage
xload voutp voutn p2 p2e vrefn vcm tpp snp tpn snn vdd 0 next_stage

.save v(srcp) v(srcn) v(dh) v(dl) v(tpp) v(snp) v(tpn) v(snn) v(voutp) v(voutn) v(vdd) i(vsupply)
.tran 20p 2350n

.control
run
* conversion k tracks from clk rise at (6 + k) 50 ns; D is read late in its p2 and the
* residue on the next-stage load 3 ns after the following clk rise
let conversions = 40
let first = 6
let period = 50n
echo "vin_v dh_v dl_v residue_v" > conversions.txt
let k = 0
while k < conversions
  let start = (first + k) * period
  let at_track = start + 20n
  let at_decision = start + 48n
  let at_held = start + period + 3n
  meas tran vin find v(srcp,srcn) at=$&at_track
  meas tran dh_level find v(dh) at=$&at_decision
  meas tran dl_level find v(dl) at=$&at_decision
  meas tran held_p find v(tpp,snp) at=$&at_held
  meas tran held_n find v(tpn,snn) at=$&at_held
  let residue = held_p - held_n
  echo "$&vin $&dh_level $&dl_level $&residue" >> conversions.txt
  let k = k + 1
end

let settled = first * period
meas tran supply_current avg i(vsupply) from=$&settled to=2350n
meas tran supply_level find v(vdd) at=$&settled
let power_mw = -supply_current * supply_level * 1e3
echo "power_mw = $&power_mw"
.endc
.end
