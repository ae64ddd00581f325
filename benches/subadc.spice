Sub-ADC thresholds by bisection

* One transient of 17 conversions. After each decision the transient pauses,
* and the differential input of the next conversion moves up or down by half
* the remaining interval, eight times for each threshold, which resolves it
* to 1 mV within 128 mV of its nominal value.

.param vcm=0.6 vd=0.125

* With the comparator inputs floating, the operating point of this kit's
* models can run into NaN. 1 Tohm from every node (0.6 pA) avoids it.
.options rshunt=1e12

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vrefp refp_src 0 0.85
rrefp refp_src vrefp 20
vrefn refn_src 0 0.35
rrefn refn_src vrefn 20
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 20

* INPUT
vinp inp_src 0 {vcm + vd/2}
rinp inp_src vinp 25
vinn inn_src 0 {vcm - vd/2}
rinn inn_src vinn 25

* PHASES
* One conversion every 15 ns: track from 0.5 ns, p1e falls at 7 ns and p1
* at 7.3 ns, p2 from 7.8 ns with pc 2 ns later, in the order of the clock
* generator. p1e starts high so the comparator inputs are defined at the
* operating point.
vp1 p1_src 0 pulse(0 {vdd} 0.5n 100p 100p 6.7n 15n)
vp1b p1b_src 0 pulse({vdd} 0 0.5n 100p 100p 6.7n 15n)
vp1e p1e_src 0 pulse({vdd} 0 7n 100p 100p 8.4n 15n)
vp1eb p1eb_src 0 pulse(0 {vdd} 7n 100p 100p 8.4n 15n)
vpre pre_src 0 pulse(0 {vdd} 0.5n 100p 100p 0.9n 15n)
vpreb preb_src 0 pulse({vdd} 0 0.5n 100p 100p 0.9n 15n)
vp1d p1d_src 0 pulse(0 {vdd} 1.8n 100p 100p 5.4n 15n)
vp1db p1db_src 0 pulse({vdd} 0 1.8n 100p 100p 5.4n 15n)
vp2 p2_src 0 pulse(0 {vdd} 7.8n 100p 100p 6.9n 15n)
vp2b p2b_src 0 pulse({vdd} 0 7.8n 100p 100p 6.9n 15n)
vpc pc_src 0 pulse(0 {vdd} 9.8n 100p 100p 4.7n 15n)
vpcb pcb_src 0 pulse({vdd} 0 9.8n 100p 100p 4.7n 15n)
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

* SAMPLER, SUB-ADC AND THE MDAC SWITCHES THEY DRIVE
xsamp vinp vinn vrefn p1 p1b p1e p1eb pre preb p1d p1db
+ s1p s2p fp xp uap ubp chp clp s1n s2n fn xn uan ubn chn cln vdd 0 sampler
xsub chp chn clp cln uap ubp uan ubn vrefp vrefn p1 p1b p2 p2b pc pcb
+ selhp selhpb selhn selhnb sellp sellpb selln sellnb dh dl vdd 0 subadc
xmdac s1p s2p fp s1n s2n fn vcm vcm vrefp vrefn vcm p1 p1b p2 p2b
+ selhp selhpb selhn selhnb sellp sellpb selln sellnb vdd 0 mdac
cdh dh 0 10f
cdl dl 0 10f

.control
set num_threads=1
save dh dl

* Conversion 0 only warms up the bootstraps. Odd conversions test the high
* threshold and even ones the low threshold, each read at 14.6 ns and
* followed by the next input level while p2 still holds the plates.
let conversions = 17
let k = 0
while k < conversions
  let pause = k*15n + 14.6n
  stop when time = $&pause
  let k = k + 1
end

let high_low = 0.125 - 0.128
let high_high = 0.125 + 0.128
let low_low = -0.125 - 0.128
let low_high = -0.125 + 0.128
tran 0.5n 255n

let k = 0
while k < conversions
  let last = length(v(dh)) - 1
  if k > 0
    let mid = (high_low + high_high)/2
    let decision = v(dh)[last]
    if k % 2 = 0
      let mid = (low_low + low_high)/2
      let decision = v(dl)[last]
    end
    if decision > 0.5
      if k % 2 = 0
        let low_high = mid
      else
        let high_high = mid
      end
    else
      if k % 2 = 0
        let low_low = mid
      else
        let high_low = mid
      end
    end
  end
  let next = (high_low + high_high)/2
  if k % 2 = 1
    let next = (low_low + low_high)/2
  end
  let vp = 0.6 + next/2
  let vn = 0.6 - next/2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  resume
  let k = k + 1
end

let err_high_mv = ((high_low + high_high)/2 - 0.125)*1e3
let err_low_mv = ((low_low + low_high)/2 + 0.125)*1e3
echo "err_high_mv = $&err_high_mv"
echo "err_low_mv = $&err_low_mv"
.endc
.end
