Sub-ADC deadline with equal comparator inputs

* Each comparator has both inputs on one sampler node, so no input can
* decide it and the deadline must, before the latch drifts to a side on its
* own. The first conversion lets the bootstraps charge. Over the next two
* the bench prints the fewest comparators that the deadline decided in one
* conversion, and the conversions in which the selects disagreed with dh and
* dl in the rest of p2.

* The comparator inputs touch only capacitors and gates. 1 Tohm from every
* node (0.6 pA) keeps the operating point of this kit's models out of NaN.
.options rshunt=1e12

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vrefp refp_src 0 0.85
rrefp refp_src vrefp 20
vrefn refn_src 0 0.35
rrefn refn_src vrefn 20
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 20

* INPUT AT MID-SCALE
vinp inp_src 0 0.6
rinp inp_src vinp 25
vinn inn_src 0 0.6
rinn inn_src vinn 25

* PHASES
* One conversion every 16 ns in the order of the clock generator at
* ss_cold, with 8 ns of p2 and p1d 4 ns after p2 has fallen, once the
* sub-ADC has let go of its plates.
vp1 p1_src 0 pulse(0 {vdd} 0.2n 200p 200p 4.2n 16n)
vp1b p1b_src 0 pulse({vdd} 0 0.2n 200p 200p 4.2n 16n)
vp1e p1e_src 0 pulse({vdd} 0 4.3n 200p 200p 11.7n 16n)
vp1eb p1eb_src 0 pulse(0 {vdd} 4.3n 200p 200p 11.7n 16n)
vpre pre_src 0 pulse(0 {vdd} 0.2n 200p 200p 0.8n 16n)
vpreb preb_src 0 pulse({vdd} 0 0.2n 200p 200p 0.8n 16n)
vp1d p1d_src 0 pulse(0 {vdd} 1.8n 200p 200p 2.6n 16n)
vp1db p1db_src 0 pulse({vdd} 0 1.8n 200p 200p 2.6n 16n)
vp2 p2_src 0 pulse(0 {vdd} 5.6n 200p 200p 8n 16n)
vp2b p2b_src 0 pulse({vdd} 0 5.6n 200p 200p 8n 16n)
vpc pc_src 0 pulse(0 {vdd} 7.6n 200p 200p 5.8n 16n)
vpcb pcb_src 0 pulse({vdd} 0 7.6n 200p 200p 5.8n 16n)
rp1 p1_src p1 50
rp1b p1b_src p1b 50
rp1e p1e_src p1e 50
rp1eb p1eb_src p1eb 50
rpre pre_src pre 50
rpreb preb_src preb 50
rp1d p1d_src p1d 50
rp1db p1db_src p1db 50
rp2 p2_src p2 50
rp2b p2b_src p2b 50
rpc pc_src pc 50
rpcb pcb_src pcb 50

* SAMPLER, SUB-ADC AND MDAC
* chp feeds both inputs of the high comparator and clp both inputs of the
* low one. chn and cln keep only their own capacitors.
xsamp vinp vinn vrefn p1 p1b p1e p1eb pre preb p1d p1db
+ s1p s2p fp xp uap ubp chp clp s1n s2n fn xn uan ubn chn cln vdd 0 sampler
xsub chp chp clp clp uap ubp uan ubn vrefp vrefn p1 p1b p2 p2b pc pcb
+ selhp selhpb selhn selhnb sellp sellpb selln sellnb dh dl vdd 0 subadc
xmdac s1p s2p fp s1n s2n fn vcm vcm vrefp vrefn vcm p1 p1b p2 p2b
+ selhp selhpb selhn selhnb sellp sellpb selln sellnb vdd 0 mdac
cdh dh 0 10f
cdl dl 0 10f

* START STATE
* The decision latches start at d = 1, the side that the deadline does not
* force, as after a conversion above both thresholds. Every other node
* starts at 0 V (uic), because the operating point with the extracted sampler
* ends in NaN at ss_cold.
.ic v(xsub.xdh.q)={vdd} v(xsub.xdh.qb)=0 v(xsub.xdl.q)={vdd} v(xsub.xdl.qb)=0

.control
set num_threads=1
save time p2 pc dh dl selhp selhn sellp selln xsub.forceb xsub.xdh.ready xsub.xdl.ready
tran 0.1n 48n 0 uic

let half = vecmax(v(pc))/2
let forced = 2
let errors = 0
let k = 1
while k < 3
  let start = k*16n
  let stop = start + 16n
  meas tran pc_rise when v(pc)=$&half rise=1 from=$&start to=$&stop
  meas tran deadline when v(xsub.forceb)=$&half fall=1 from=$&start to=$&stop
  meas tran p2_fall when v(p2)=$&half fall=1 from=$&start to=$&stop

* A comparator counts as forced when its ready signal stays low from pc to
* the deadline, is high 1 ns after it, and its decision is 0, the side that
* the deadline pushes to. The start state has both decisions at 1.
  let before = (time gt pc_rise) and (time lt deadline)
  let after = (time gt deadline + 1n) and (time lt p2_fall)
  let early_high = vecmax((v(xsub.xdh.ready) gt half) and before)
  let late_high = vecmax((v(xsub.xdh.ready) gt half) and after)
  let early_low = vecmax((v(xsub.xdl.ready) gt half) and before)
  let late_low = vecmax((v(xsub.xdl.ready) gt half) and after)
  let zero_high = 1 - vecmax((v(dh) gt half) and after)
  let zero_low = 1 - vecmax((v(dl) gt half) and after)
  let count = (1 - early_high)*late_high*zero_high + (1 - early_low)*late_low*zero_low
  if count lt forced
    let forced = count
  end

* From 3 ns after the deadline to the end of p2, exactly one select of
* each pair is high, and it is the one that dh or dl names.
  let window = (time gt deadline + 3n) and (time lt p2_fall - 0.3n)
  let high_pair = ((v(selhp) gt half) eq (v(selhn) gt half)) or ((v(selhp) gt half) ne (v(dh) gt half))
  let low_pair = ((v(sellp) gt half) eq (v(selln) gt half)) or ((v(sellp) gt half) ne (v(dl) gt half))
  let errors = errors + vecmax((high_pair or low_pair) and window)
  let k = k + 1
end

let deadline_forced = forced
let select_errors = errors
echo "deadline_forced = $&deadline_forced"
echo "select_errors = $&select_errors"
.endc
.end
