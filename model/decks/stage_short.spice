* STAGE
xdut vinp vinn vrefp vrefn vcm ibias clk voutp voutn dh dl p2 p2e vdd 0 stage
xload voutp voutn p2 p2e vrefn tpp snp tpn snn vdd 0 next_stage

* SUPPLY AND BIAS
vsupply vdd 0 pwl(0 0 50n {vdd})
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

.save v(srcp) v(srcn) v(dh) v(dl) v(tpp) v(snp) v(tpn) v(snn) v(vdd) v(p2) v(p2e)
* A relative tolerance of 1e-3 and a 1 ns print step take 2.5 minutes in place of 6
* at ss_cold, and moved no residue by more than 25 uV against the stage bench's settings.
.options method=trap reltol=1e-3
.control
run
let first = warm_up
let period = 50n
meas tran supply_level find v(vdd) at=200n
let half = supply_level / 2
echo "vin_v dh_v dl_v residue_v" > conversions.txt
let k = 0
while k < conversions
  let start = (first + k) * period
  let at_track = start + 20n
  let at_decision = start + 48n
  let next = start + period
  meas tran bottom_open when v(p2e)=$&half fall=1 td=$&next
  meas tran top_open when v(p2)=$&half fall=1 td=$&next
  let at_held = (bottom_open + top_open) / 2
  meas tran vin_p find v(srcp) at=$&at_track
  meas tran vin_n find v(srcn) at=$&at_track
  meas tran dh_level find v(dh) at=$&at_decision
  meas tran dl_level find v(dl) at=$&at_decision
  meas tran top_p find v(tpp) at=$&at_held
  meas tran bottom_p find v(snp) at=$&at_held
  meas tran top_n find v(tpn) at=$&at_held
  meas tran bottom_n find v(snn) at=$&at_held
  let vin = vin_p - vin_n
  let residue = top_p - bottom_p - top_n + bottom_n
  echo "$&vin $&dh_level $&dl_level $&residue" >> conversions.txt
  let k = k + 1
end
.endc
