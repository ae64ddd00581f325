Sub-ADC thresholds by bisection

* One transient of 13 conversions. After each decision the transient pauses,
* and the differential input of the next conversion moves up or down by half
* the remaining interval, six times for each threshold, which resolves it to
* 2 mV within 64 mV of its nominal value.

.param vcm=0.6 vd=0.125

* The comparator inputs touch only capacitors and gates. 1 Tohm from every
* node (0.6 pA) keeps the operating point of this kit's models out of NaN.
* reltol 1e-3 moved a sample's thresholds by at most 2 mV against 1e-4 and
* halves the run time. KLU saves a further sixth, and trapezoidal integration
* a further quarter with the same thresholds (four samples at ss_hot).
.options rshunt=1e12 reltol=1e-3 klu method=trap

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vrefp refp_src 0 0.85
rrefp refp_src vrefp 20
vrefn refn_src 0 0.35
rrefn refn_src vrefn 20

* INPUT
vinp inp_src 0 {vcm + vd/2}
rinp inp_src vinp 25
vinn inn_src 0 {vcm - vd/2}
rinn inn_src vinn 25

* PHASES
* One conversion every 18 ns in the order of the clock generator at ss_cold:
* p1 from 0.2 ns, p1d 5 ns after p2 has fallen, once the sub-ADC has let go
* of its plates, then 5 ns of tracking before p1e falls at 7.9 ns and p1 at
* 8.4 ns, and p2 from 9.4 ns with pc 2 ns later. With 2 ns of tracking a
* sample's low threshold moved by 18 mV at ss_cold. Edges of 200 ps, the slow
* end of the clock generator's.
vp1 p1_src 0 pulse(0 {vdd} 0.2n 200p 200p 7.9n 18n)
vp1b p1b_src 0 pulse({vdd} 0 0.2n 200p 200p 7.9n 18n)
vp1e p1e_src 0 pulse({vdd} 0 7.8n 200p 200p 10.2n 18n)
vp1eb p1eb_src 0 pulse(0 {vdd} 7.8n 200p 200p 10.2n 18n)
vpre pre_src 0 pulse(0 {vdd} 0.2n 200p 200p 0.8n 18n)
vpreb preb_src 0 pulse({vdd} 0 0.2n 200p 200p 0.8n 18n)
vp1d p1d_src 0 pulse(0 {vdd} 2.7n 200p 200p 5.4n 18n)
vp1db p1db_src 0 pulse({vdd} 0 2.7n 200p 200p 5.4n 18n)
vp2 p2_src 0 pulse(0 {vdd} 9.3n 200p 200p 6n 18n)
vp2b p2b_src 0 pulse({vdd} 0 9.3n 200p 200p 6n 18n)
vpc pc_src 0 pulse(0 {vdd} 11.3n 200p 200p 3.8n 18n)
vpcb pcb_src 0 pulse({vdd} 0 11.3n 200p 200p 3.8n 18n)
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

* SAMPLER AND SUB-ADC
* The MDAC's reference switches do not reach the comparator inputs, so the
* selects see only their wire loads here.
xsamp vinp vinn vrefn p1 p1b p1e p1eb pre preb p1d p1db
+ s1p s2p fp xp uap ubp chp clp s1n s2n fn xn uan ubn chn cln vdd 0 sampler
xsub chp chn clp cln uap ubp uan ubn vrefp vrefn p1 p1b p2 p2b pc pcb
+ selhp selhpb selhn selhnb sellp sellpb selln sellnb dh dl vdd 0 subadc
cdh dh 0 10f
cdl dl 0 10f

* START STATE
* The decision latches start at d = 0, as at the end of an amplify phase.
* Left free, the operating point puts both latches halfway between their
* states, falls back to a transient, and some mismatch samples then stop
* with 'timestep too small' in the first track phase.
.ic v(xsub.xdh.q)=0 v(xsub.xdh.qb)={vdd} v(xsub.xdl.q)=0 v(xsub.xdl.qb)={vdd}

.control
set num_threads=1
save dh dl

* Conversion 0 lets the bootstraps charge from the operating point. Odd
* conversions test the high threshold and even ones the low threshold, each
* read at 15.3 ns and followed by the next input level while p2 still holds
* the plates. The pause falls on the start of the pc edge, because a pause of
* its own restarts the time step once more in every conversion.
let conversions = 13
let k = 0
while k < conversions
  let pause = k*18n + 15.3n
  stop when time = $&pause
  let k = k + 1
end

let window = 0.064
let high_low = 0.125 - window
let high_high = 0.125 + window
let low_low = -0.125 - window
let low_high = -0.125 + window
tran 0.5n 234n

let k = 0
while k < conversions
  let last = length(v(dh)) - 1
  let next = (high_low + high_high)/2
  if k % 2 = 1
    let mid = (high_low + high_high)/2
    if v(dh)[last] > 0.5
      let high_high = mid
    else
      let high_low = mid
    end
    let next = (low_low + low_high)/2
  end
  if k > 0
    if k % 2 = 0
      let mid = (low_low + low_high)/2
      if v(dl)[last] > 0.5
        let low_high = mid
      else
        let low_low = mid
      end
      let next = (high_low + high_high)/2
    end
  end
  let vp = 0.6 + next/2
  let vn = 0.6 - next/2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  resume
  let k = k + 1
end

* A run that stopped early prints nothing, so the row fails.
let finish = time[length(time) - 1]
if finish < 233n
  echo "error: the transient stopped at $&finish s"
  quit 1
end

* A threshold that the search pins to an edge of its window is outside it,
* and prints as 1 V so the row fails.
let err_high_mv = ((high_low + high_high)/2 - 0.125)*1e3
let err_low_mv = ((low_low + low_high)/2 + 0.125)*1e3
if high_low < 0.125 - window + 1e-6
  let err_high_mv = -1000
end
if high_high > 0.125 + window - 1e-6
  let err_high_mv = 1000
end
if low_low < -0.125 - window + 1e-6
  let err_low_mv = -1000
end
if low_high > -0.125 + window - 1e-6
  let err_low_mv = 1000
end
echo "err_high_mv = $&err_high_mv"
echo "err_low_mv = $&err_low_mv"
.endc
.end
