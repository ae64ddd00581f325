amendedsamplestage whole stage, DC staircase
.include ../cells/stage.spice
.include next_stage.spice
.include stage_levels.spice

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

xdut vinp vinn vrefp vrefn vcm ibias clk voutp voutn dh dl p2 p2e vdd 0 stage
xload voutp voutn p2 p2e vrefn tpp snp tpn snn vdd 0 next_stage

.save v(srcp) v(srcn) v(dh) v(dl) v(tpp) v(snp) v(tpn) v(snn) v(voutp) v(voutn) v(vdd) i(vsupply)
.save v(xdut.p1) v(xdut.p1e) v(xdut.pre) v(xdut.p1d) v(p2) v(p2e) v(xdut.pc)
* The stop time is the levels file's own: a meas past the end fails and voids the run.
* Trapezoidal integration takes about a quarter less time than gear here, and
* left the worst residue error at ff_cold at 0.271 mV. reltol 1e-3 halves the
* run again and moved no residue by more than 45 uV at ss_cold.
.options method=trap reltol=1e-3
.tran 0.5n 2350n uic

.control
run
* Conversion k tracks from the clk rise at (warm_up + k) 50 ns. D is read late in its p2.
* The next-stage load holds the residue from the fall of p2e, and it is read halfway
* between the falls of p2e and p2, while the load's top plates still follow the
* output. Once p2 falls, the charge injected by the load's own track switches moves
* its floating plates apart by about 0.7 percent of the residue, which the next stage
* never sees because its held charge is fixed at the fall of p2e.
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

let settled = first * period
meas tran supply_current avg i(vsupply) from=$&settled to=$&stop
let power_mw = -supply_current * supply_level * 1e3
echo "power_mw = $&power_mw"

* PHASE ORDER IN THE LAST CONVERSION
let track = (first + conversions - 1) * period
let amplify = track + 20n
meas tran p2e_lead trig v(p2e) val=$&half fall=1 td=$&track targ v(p2) val=$&half fall=1 td=$&track
meas tran gap_rise trig v(p2) val=$&half fall=1 td=$&track targ v(xdut.p1) val=$&half rise=1 td=$&track
meas tran gap_fall trig v(xdut.p1) val=$&half fall=1 td=$&amplify targ v(p2) val=$&half rise=1 td=$&amplify
meas tran p1e_lead trig v(xdut.p1e) val=$&half fall=1 td=$&amplify targ v(xdut.p1) val=$&half fall=1 td=$&amplify
meas tran pre_gap trig v(xdut.pre) val=$&half fall=1 td=$&track targ v(xdut.p1d) val=$&half rise=1 td=$&track
meas tran pc_delay trig v(p2) val=$&half rise=1 td=$&amplify targ v(xdut.pc) val=$&half rise=1 td=$&amplify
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
