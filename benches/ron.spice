amendedsamplestage sampling-switch and precharge-gate resistance against node voltage
.include ../cells/sampler.spice
.include ../cells/bootstrap.spice
.include ../cells/clockgen.spice
.include ron_circuit.spice

.save v(vinp) v(xsamp.vgp) i(vprobe_s) i(vprobe_t)
.tran 0.2n 275n uic

.control
run
let vgs_p = v(xsamp.vgp) - v(vinp)
meas tran vgs_low find vgs_p at=174.9n
meas tran vgs_mid find vgs_p at=224.9n
meas tran vgs_high find vgs_p at=274.9n

* the lowest settled VGS of the three levels sets the replica gate
let vgs_settled = vgs_low
if vgs_mid < vgs_settled
  let vgs_settled = vgs_mid
end
if vgs_high < vgs_settled
  let vgs_settled = vgs_high
end
set vgs_settled_text = "$&vgs_settled"
alter vboost dc = $vgs_settled_text

* A second run from zero sweeps the replicas slowly; a dc sweep would need the
* operating point of the whole bench, which does not converge at ss_cold.
* The clock is held low there because only the replicas are read.
alter @vclk[pulse] = [ 0 0 0 100p 100p 24.9n 50n ]
tran 200p 100n uic
let ron_s = 1m / abs(i(vprobe_s))
let ron_pre = 1m / abs(i(vprobe_t))
meas tran ron_s_mid find ron_s at=50n
let ron_s_mid_ohm = ron_s_mid
meas tran ron_s_max max ron_s from=2n to=100n
meas tran ron_pre_max max ron_pre from=2n to=100n
let ron_s_max_ohm = ron_s_max
let ron_pre_max_ohm = ron_pre_max
echo "vgs_settled_v = $vgs_settled_text"
echo "ron_s_mid_ohm = $&ron_s_mid_ohm"
echo "ron_s_max_ohm = $&ron_s_max_ohm"
echo "ron_pre_max_ohm = $&ron_pre_max_ohm"
.endc
.end
