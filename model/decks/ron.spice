.save v(vinp) v(xsamp.vgp) v(node) i(vprobe_s) i(vprobe_t)
* The model needs the resistance to a few tenths of a percent, so 1e-3 serves.
.options reltol=1e-3
* Steps of up to 1 ns in both runs take a fifth of the iterations off, and
* moved the settled VGS by 0.12 mV and the resistance by 0.01 ohm at ss_cold.
.tran 0.2n 275n 0 1n uic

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
tran 1n 100n uic
let ron_s = 1m / abs(i(vprobe_s))
let node_v = v(node)
wrdata ron.txt node_v ron_s
echo "vgs_settled_v = $vgs_settled_text"
.endc
.end
