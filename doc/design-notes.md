# Design notes

Each entry is a design failure met while building the stage: what failed, the cause, and the fix. Figures are from schematic simulation unless an entry says otherwise.

## OTA

- **CMFB on the first-stage loads gave positive feedback.** Two inverting stages and a passive capacitive sense closed the common-mode loop with the wrong sign. The CMFB now steers current into the folding nodes through a PMOS pair.
- **Gain of a plain first stage with an NMOS second stage was about 72 dB at tt.** The kit's NMOS reaches a gm/gds of only 12 to 20 near a VDS of 0.2 V. We moved to a folded-cascode first stage and a PMOS common-source second stage, about 82 dB at tt.
- **The loop bench latched with the outputs at a rail.** A 1 Tohm path across each Cf closed a positive common-mode loop through the input pair. The summing-node DC paths now follow only the differential output around vrefn.
- **Summing and CMFB nodes sat 16 to 400 mV off in the loop bench's operating point.** Gate leakage flows through 1 Tohm paths. The paths are 100 Mohm, still open at crossover.
- **CMFB saturated and the first stage collapsed at ss_cold.** Mirror ratios drifted by 5 to 10 percent as the tail lost headroom. The sink bias now comes from a one-fifth replica of one input half.
- **The replica still missed by 10 uA.** The kit's NMOS threshold moves with finger width and with VDS. Replica devices use the main devices' finger width and L = 1 um, and so do the cascodes.
- **Common-mode phase margin was 60 degrees, with a doublet near 30 MHz.** Bias lines shared by both halves picked up common-mode swing through drain overlap. Each bias line (vbp, vbn, vcn, vcp) has 1 pF of decoupling.
- **The switched output common mode sat 15 mV high.** Channel charge of the p1 switches on the CMFB side lands on the sense node. Dummy switches on p1b cancel it, and Mb is 5 percent wider than half of Ma.
- **The DC gain sweep hung at ss_cold.** The step bench started in a phase with every switch open, so the summing nodes floated. The run now starts in p1.
- **Phase margin fell to 60 degrees at ss_cold after Cc was cut for GBW.** The nulling resistor was too small. Rz is 4.5 kohm, which puts the zero just above crossover.

- **The tail current was 74.4 uA at ss_cold and 94.7 uA at ff_cold against 80 uA (ota_loop, schematic).** The NMOS input mirror moved with its drain voltage, and the tail PMOS sat in triode at ss_cold. The input mirror is now a self-cascode, and the reference PMOS feeds vbp through a replica of the input pair whose gate sits at 7/12 of vcm (0.35 V) from a resistor divider. The tail is now 79.4 to 81.4 uA at every corner (startup bench).
- **The common-mode margin fell to 59.6 degrees at ff_cold.** A replica gated by the summing nodes closed a second common-mode loop. A 4 pF capacitor on vbp restored the margin but slowed the bias start, so the replica gate now comes from the vcm divider instead.
- **The loop and step benches tied the sub-ADC plates to the references.** In p1 the sampling switches then shorted vinp to vrefp and vrefn, and the step came out 0.44 V instead of 0.5 V. The benches now load the OTA with the stage's own cells (sampler, mdac at D = 0, next-stage load) and leave the sub-ADC plates floating in p2.
- **The output common mode settled 13.1 mV low at ss_cold in the startup bench, against 5 mV.** Each move into p2 multiplied the CMFB offset by about 2.3, because the gate of xma loads cmfb. We tried 100 fF sense capacitors (-10.5 mV), an output reset across the outputs (-16.4 mV, rejected), the sink replica on the input level (-8.2 mV), and trimmed xmb from 21 um to 19 um, which gives -3.4 to +3.6 mV over the corners. The margin at ss_cold is thin.
- **The step bench found no operating point at ss_cold with the boost capacitors in it.** It now ramps the supply over 20 ns from 0 V and runs eight warm-up conversions, since with four the outputs were still near a rail at ss_cold.

- **The CMFB refresh capacitors took botp 0.16 V below vss every cycle at ff_cold (stress bench, schematic).** Between the phases each refresh capacitor floats with only its wiring to ground, so the channel charge of the opening switches moved both plates about 0.37 V down. 20 fF from each top plate to vss holds botp at 0.18 V or more after the ramp. 40 fF raised the start-up common-mode error at ff_cold from 2.47 to 4.73 mV against 5 mV.
- **The OTA outputs latch onto a rail during the supply ramp and the next clock edge kicks them past it (stress bench, schematic).** vbn charged its 1 pF from 3 uA alone, so the sinks lagged the tail. An NMOS follower now lifts vbn while rfold is high and is off by 0.17 V or more once the replica runs, which took the worst OTA device at ff_cold from 159 to 90 mV, the MDAC's from 168 to 132 mV and the next-stage load's from 169 to 135 mV. A CMFB reference from the vcm divider removed the high latch at ss_cold but not the low one and moved the start-up common-mode error from -2.75 to -4.19 mV, so it was reverted. Below about 1.0 V the replica-biased tail runs in triode and the common-mode loop through Cf latches, and every end of track drops the summing nodes by about 0.3 V. The remaining fix needs the stage held in a safe state until the supply can carry the OTA (a supply-good signal that keeps the output reset and p1 active), which is not built. The stress rows stand open.

## Bootstrap and sampler

- **vg stopped 80 mV short of vin after pre at 0.35 V.** The precharge NMOS's channel charge pulled vg down when pre fell. The NMOS is smaller and has a half-size dummy, driven by a local inverter so that it turns on just after the NMOS turns off whatever the skew of preb.
- **vdd leaked into vg during pre.** A pull-up on the lower node of the vdd-gated NMOS made that device conduct from vdd into vg. The node now floats.
- **The precharge devices were overstressed.** Driving the PMOS gate c low while p sat above vdd put more than the supply across the devices between p and c. The boost capacitor's bottom plate q is now held at vss until p1d, with its own switch from vin, so p stays at vdd while the precharge gate works.
- **VGS varied by 48 mV over the input range.** c lagged vg at p1d, so the precharge PMOS drained the boost capacitor. The pull-up of c is stronger, and k is pulled to q directly by p1d.
- **A latch reset drained p.** A slow flip of the floating latch fought a reset PMOS. vdd-gated NMOS pairs now set and reset the latch.
- **The latch stuck on while p1 was low.** It shorted vin through q to vss. The reset on the on node now beats its pull-up.
- **q was dragged below vss.** The latch kicks moved the whole floating node. The kick capacitors are matched and q has 100 fF to vss.
- **VGS rose with vin.** Gate overlap to the plates and the precharge NMOS's floating node added charge that grows with vin. The kick capacitor on the on node draws a charge proportional to vin from p, which cancels most of it.
- **About 7 mV of VGS depends on the previous sample.** The plate level of the last conversion sets the overlap charge. This is physical, so the vgs bench holds the plates as the stage does.
- **The sampler benches failed their operating point at ss_cold.** The floating bootstrap nodes and the clock generator have no DC solution that Newton finds. The benches start from zero (uic) with settling conversions, and ron sweeps its replicas in a second transient because .dc needs that operating point.

- **The first cut's VGS varied by 27.6 mV at ss_hot and its stress rows failed by 300 mV and more.** Its 40 devices with a floating latch could not hold both. The bootstrap is now the Abo-Gray switch with the precharge gate of Eo et al., Section II.C and Fig. 4: 22 devices a half, a 1.8 pF boost capacitor, a gate pull-down through the vdd-gated xmgd, and the precharge gate's NMOS pair reaching the gate through the vdd-gated xmtg.
- **vg stuck at 0.8 V in the off phase (tt).** The top-plate switch's gate floated low, and it beat a 2 um pull-down together with the charger. The top-plate switch is 2 um and the pull-down 4 um with 4 um.
- **No boost at VIN of 0.75 V and above (ss_cold).** The p1d pull-down of z lost to its pull-up. q is held at vss through pre, the pull-up is 0.3 um, and the vdd-gated xmzc keeps the VGD of xmzd within the supply.
- **q dipped to -0.2 V at the rise of p1.** The fall of c coupled through the precharge PMOS into its n-well on p. xmq now runs on p1db, and the input reaches q through xmic, which c opens only after pre.
- **VGS rose by 56 mV over the input range (tt).** With q held and the charger off, the same kick drained the boost capacitor, more at low VIN. The doubler now runs on p1d and p1db, so the charger holds p through pre.
- **VGS still rose with VIN once boosted.** gm, tn and cm follow vg up to vdd less a threshold and take their charge from the boost capacitor. Those devices are smaller, share drains, and the boost capacitor went from 1.2 pF to 1.8 pF. dvgs_mv at ff_cold fell from 23.1 to 16.8 mV (vgs bench, schematic).
- **The sampling switches were 44.5 ohm at mid-range at ss_hot.** They are 15 percent wider, all of a half together. ron_s_mid_ohm is now 27.5 ohm at ss_hot (ron bench, schematic).
- **The precharge error is 9.8 to 17.3 mV against 5 mV (vgs bench, schematic).** At ss_cold near VIN of 0.55 V neither device of the precharge gate has overdrive within 1 ns of pre, and elsewhere about 10 mV is the channel charge that xmtn leaves on vg when pre falls. Four sizings at ss_cold gave 24 mV (4 um by 0.35 um NMOS with a 10 um PMOS), 41 mV (3 um with 10 um), 35.5 mV (3 um with 20 um) and 35.1 mV (4 um by 0.7 um with 20 um). The fix needs a longer pre at ss_cold or a gate drive above vdd for the NMOS, so the row stands open.
- **The bootstrap passed the supply by 300 to 570 mV (sampler_stress bench, schematic).** xmgd carried vg - gm across drain and source: about VIN plus a threshold while boosted, and up to vin + vdd at the end of p1, when xmpd pulled gm to vss while vg was still high. The doubler's gates sat just above vdd while both channel ends were at vdd, which the rule counts as depletion. The doubler and its NMOS charger are gone, and a PMOS from vdd to p, gated by vg with its well on p, refills the boost capacitor while vg is low. xmpd now discharges gm into q instead of vss, and a slow PMOS on p1db holds gm at vdd during the track, so xmgd never carries more than the boost. cm and tn had the same static fault on xmcg and xmtg (127 and 61.5 mV at ss_cold), so they are held at vdd in the same way, each with 7 fF against the clock kicks and a dummy on cm.
- **vg then had to come down with p at the end of p1.** q falls through xmq (6 um) against 800 fF on q while vg follows p through xmt (3 um), which keeps vg - q within vdd. Larger ratios gave 52 to 133 mV. With 500 fF and a 4 um xmq, the boost settled faster but the q dip at p1d left 49.8 mV at ff_cold, so the larger capacitor was kept. The path from vin through xmic and xmin into q is cut within about 1 ns as vg falls.
- **A clock-gated NMOS lifting c after pre (766 to 794 mV) and an NMOS follower on gm (299.5 mV) were tried and dropped.** The first saw p1d fall under a boosted source, and the second's drain at vdd met the gate-to-bulk check while vg was between vdd and vdd + 0.3 V.
- **The sampling switches passed vdd + 50 mV gate to body with a full-scale input, 58.4 mV at ss_cold and 58.5 mV at ss_hot (stress bench, sim, extracted sampler, body at vss).** The boosted gate rises from VIN at p1d and passes VIN + 0.3 V while both channel ends still sit at VIN, so the whole gate-to-body voltage counts. At 1.08 V that exceeds the limit for VIN above about 0.83 V. It showed on the switches of the half whose input was at 0.85 V and whose plates left p2 at or above VIN (s1p from vrefp, and the sub-ADC's uap). The stress bench's tone seldom met a p1d edge above 0.83 V, and the post judged only the simulator's points, up to 0.2 ns apart, while the gate crosses the 10 to 20 mV wide window in a few picoseconds. The post now takes gate to body at each crossing of the boundary, interpolated between the points around it, and the bench converts four full-scale levels before its tone. The fix puts the switches of each half in isolated p-wells (nBuLay under an NWell ring on vdd) biased about 40 mV above vss from a divider on vrefn (39 to 44 mV on average in operation, stress bench, CI run of 0762bfe). The bias has a window. Near vss the gate crossing passes the limit at 1.08 V, and more than 50 mV above the lowest plate level the well is forward-biased, where the plates fall lowest at ff_cold. Attempts, stress bench at the corners named, sim:
  - Body on vrefn (extracted sampler): sampler_stress met at 42.7 (ss_cold) and 39.6 mV (ss_hot). But the Cf plates sit at the OTA output through p2, 0.26 V at ss_cold with full-scale levels, and dip further between p2 and p1, so the plate junction of xmsfn went 235 mV forward at ss_cold.
  - A divider at about 90 mV with 196 fF on the well (schematic, ss_cold and ff_cold): gate to body 39 mV inside the limit, but at ff_cold the Cf plate falls to -10 mV after p2 with the 0.55 V tone, and the plate junction went 98 mV forward.
  - About 45 mV (schematic, four corners): gate to body 1.5 mV past the supply at ss_cold, and the plate junction 53.5 mV forward at ff_cold.
  - About 28 mV (extracted sampler, four corners): gate to body 32.6 (ss_cold) and 35.9 mV (ss_hot), the plate junction 2.7 mV inside reverse bias at ff_cold. But the charger's well, which sets the junction rows, went 0.4 to 3.8 mV further forward (226.0 against 223.4 mV at tt), since the switches' lower threshold takes more channel charge from the boost capacitor.
  - About 40 mV with the charger xmch at 2.4 um instead of 2 um (extracted sampler, four corners): gate to body 21.9 (ss_cold) and 25.5 mV (ss_hot), the plate junction 10.4 mV forward at ff_cold, and the charger's well 216.0 (tt), 169.2 (ss_cold), 174.9 (ss_hot) and 261.6 mV (ff_cold) in operation. But xmch's gate is on vg, and dvgs_mv rose to 10.10 mV at tt against 9.54 mV with 2 um (vgs bench), past the 10 mV stretch row.
  - Landed, about 40 mV with xmch at 2.2 um: the same gate-to-body and plate figures, the charger's well 220.8, 172.8, 178.8 and 267.9 mV in operation and 539.9, 663.9, 560.4 and 479.2 mV over the whole run, each below its figure with the body at vss, and dvgs_mv 9.83 (tt) and 10.88 mV (ff_cold). The clean-clone CI run of 0762bfe gave the same stress figures. In that run the residue error rose to 0.240 to 0.311 mV from 0.165 to 0.249 mV and the precharge error to 15.2 to 40.6 mV from 14.0 to 38.9 mV, both against the CI run of ac3347c. Their cause in the wells was not traced.
  On the 600 ns ramp the plate junctions of the switches go up to 156 mV forward (ff_cold), below the charger's well on the same ramp. With 100 ps edges on the levels the input step kicked the held-off bootstrap nodes (tn, vg, gm) up to 0.12 V below vss, 67 mV past the limit on the precharge devices at ss_hot. The bench moves each level in 2 ns, 16 times the slew of a full-scale tone at Nyquist, so that case is not judged.
- **The n-well on p is forward-biased during the supply ramp (476 to 737 mV, stress bench, schematic).** p lags vdd on the ramp, so the vdd diffusion of the charger PMOS forward-biases the well. The well switch that follows the higher of p and VIN is not built yet.
- **The charger's n-well on p is forward-biased in every conversion, not only on the ramp (stress bench after 650 ns, extracted core).** At tt p falls about 228 mV below vdd some 3 ns after every fall of clk, so the vdd drain of the charger xmch forward-biases its well on p by 228 (tt), 176 (ss_cold), 184 (ss_hot) and 277 mV (ff_cold), and vg, which lags p as q falls, lifts the drain of the precharge PMOS above the same well by 99 to 128 mV. Two causes add. The boost delivers Cg VGS from the boost capacitor to the gate node, and that charge goes into q when the gate is pulled down, so the capacitor ends each conversion short by vdd Cg/(Cb + Cg), about 90 mV at tt, until the charger refills it. And xmt still joins p to vg while the pull-down runs vg into q, a crowbar from top plate to bottom plate. Sequencing alone cannot reach 50 mV because of the first part, so the seven PMOS on p need a well that follows the higher of p and vdd. Attempts, each on a shortened stress deck (100 ns ramp) at ff_cold with the extracted core, worst bootstrap junction in operation:
  - A well switch, p to w gated by z (1 um) and vdd to w gated by vg (4 um), 7 fF on gm: 122 mV. z's channel track beside w kicked the well down at p1d.
  - With xmzu at 1 to 2 um, the well switch's sizes moved (0.5 to 3 um and 4 to 8 um), 19 to 40 fF on w and the well on its own track beside vdd: 97 to 126 mV.
  - z pulled to vdd at the fall of p1 through a device on p1, or xmzd cut by p1: vg to q reached 83 to 134 mV past the supply and c rose 84 to 109 mV above the well. Dropped.
  - The well switch (2 um and 4 um, 40 fF on w), xmzu at 2 um and xmq cut from 6 um to 2 um so q falls after xmt has opened: 61.9 (tt), 70.1 (ss_cold), 60.1 (ss_hot) and 75.7 mV (ff_cold) on the full stress bench, DRC clean and LVS matched. But the gate of the vdd-side switch and the wider xmzu load vg with a capacitance that moves with VIN, so dvgs_mv rose to 19.5 to 20.4 mV against 20 (today 8.2 to 10.8), the precharge error to 41 to 69 mV, and the slower q left the sampling switches 65.2 mV gate to body at ss_hot in sampler_stress (today 48.8). It was not kept.
  - A well switch with no wide gate on vg, on a short copy of the stress deck (100 ns ramp, tone from 150 ns, ff_cold, extracted core, worst bootstrap junction from 250 ns on, where the landed bootstrap reads 275 mV). p to w gated by z (2 um), p to w gated by vdd (1 um, to take w down to a threshold above vdd once z has opened), vdd to w gated by c (1 um, to hold w at vdd against the kick of c at pre) and by p (0.5 um, for the ramp), 40 fF on w: 274.5 mV. With the z-gated switch at 1 um and a 1 um pull-up from vdd to w gated by vg: 128.7 mV, and with xmq at 4 um as well: 124.0 mV. LVS matched on each. Not kept.
  The run shows why. z stays at q until vg has fallen, about 0.8 ns after p1db has started q down, so the z-gated switch carries w down with p to 1.04 V. Two parts make the dip of p, and no sizing removes either. The boost leaves the capacitor short by vdd Cg/(Cb + Cg) (p - q fell from 1.32 to 1.166 V in the run), and the crowbar through xmt while vg is pulled into q takes about as much again, so p dips 275 mV below vdd. A p-side well switch must therefore open before q falls. But vg can only be discharged into q, and q must be down before p2 starts 0.4 ns after p1 at ff_cold, or the sampling switches would conduct onto the flipped plates. Of the nodes that move early at the end of p1 without loading vg, gm falls, which would close a PMOS rather than open it, and z rises only after vg has fallen. A switch gated by vdd alone leaves a threshold of dead band on the rise at p1d. The rows stay open with the landed bootstrap.
- **The sampler bench ran past 13 minutes a corner with 128 samples.** The record is now 64 samples with 31 cycles (9.6875 MHz) and two warm-up conversions. A 250 ps print step saved only about 10 percent, so the step stays at 100 ps.

## Clock generator, sub-ADC and MDAC switches

- **The clock generator's operating point failed at ss_cold.** Newton diverged to NaN around the cross-coupled non-overlap loop. The generator is now open loop: each phase is the AND or NOR of ck and a delayed copy of ck, so the gap is the chain delay less the edge tails.
- **A comparator resolved the wrong way with 5 mV of input.** Kickback when pc rose moved the shared plates through 2 to 3 kohm threshold switches, and the low comparator's kick crossed to the high comparator's inputs within the 150 ps integration window. The threshold switches are 8 um wide (about 600 ohm at ss_cold), and a weaker tail (1 um by 0.3 um) lengthens the integration.
- **The first conversion of a run was wrong.** The bootstraps need one cycle to charge their capacitors. Benches run a warm-up conversion before the first one that counts.
- **Switches near mid-supply are weak at ss_cold.** Per micron of width, an NMOS passing vrefn has 4.7 kohm, a PMOS passing vrefp 4.8 kohm, and a transmission gate near 0.6 V about 22 kohm. The reference switches are 10 um, the flip switches are gates of 16 um NMOS (L 0.5 um) and 16 um PMOS, and the output reset gates are 6 um.
- **Newton ran into NaN in the operating point of sampler and sub-ADC together.** Floating comparator inputs have no DC path while p1e is low. Every bench runs with rshunt of 1 Tohm, which leaks about 0.6 pA at the comparator inputs.

- **Long-channel delay chains overshot the rails by 300 to 370 mV (stress bench, first cut).** Their gate-drain capacitance passed sharp input edges to light outputs. Each delay stage is now a minimum inverter charging a MIM capacitor, followed by a restoring inverter.
- **NAND and NOR inner nodes went to -210 mV.** A device turning off leaves the inner node floating with its channel charge, and slower edges did not help (-137 mV with 1 ns edges). In the clock generator the input that turns off first sits next to the rail, and every stacked gate's inner node carries a 7 fF MIM capacitor.
- **Driver inner nodes were lifted up to 67 mV at ss_cold** by the gate-drain capacitance of the last stage. Drivers taper by 2 into their last stage and carry 4 to 7 fF on inner nodes.
- **p1, p1b, p1d and p1db were kicked by the bootstraps' coupling capacitors** (119 mV on p1d at tt). The p1d driver is four times larger and each of these nodes carries 40 fF.
- **Sub-ADC plates rose 158 mV above vdd at ss_cold with the over-range tone.** p1e reset the top plates while the bottom plates floated after p2. The threshold switches now hold the plates for one non-overlap delay after p2 falls and release them before p1d.
- **The deadline never forced a comparator with equal inputs (DR6).** The comparator drifts to one side about 1.5 ns after pc, and the old force device could not turn a latch that had started. A later or stronger force still forced none, a 0.3 um force acting only while the other output is low forced one with one select error at ss_hot, and the same force at 0.6 um with the deadline about 1.6 ns after pc at the slow corners forces both with no select error at every corner (deadline bench).
- **One mismatch run of the subadc bench (ff_cold, sample 9) stopped with timestep too small 1 ns in.** Its operating point left both decision latches halfway and the bootstrap pump half charged. The bench starts the latches with .ic and runs one warm-up conversion, and all 80 runs finish.
- **The sub-ADC still kicks 50.6 mV below vss at ff_cold (stress bench).** At regeneration the losing StrongARM output dips below vss. Minimum reset devices gave 74 mV, an equaliser at reset with 3 fF output capacitors 56.6 mV, 5 fF 51.3 mV, and 6 fF 50.6 mV. The row stands open.
- **The sub-ADC's input PMOS passed the supply by 55.4 mV at ss_cold (stress bench, schematic).** The rising pcb lifted the floating comparator tail 39 mV above vdd through the tail device's gate overlap, while the over-range tone held clp 14 mV below vss. A 7 fF capacitor on each tail brings it to 46.4 mV. At ff_cold the force device then saw 51.7 mV, because the falling pcb leaves both outputs below vss while pc lifts forceb. forceb now carries 12 fF (49.5 to 49.8 mV). It is not larger because a larger capacitor delays the deadline, which is already 1.73 ns after pc at ss_cold.
- **The subadc bench took 1.4 to 2.0 minutes a run.** reltol of 1e-3 in the bench cut a run at ss_cold from 130 s to 61 s, and 12 conversions without the MDAC on a shorter period reached 25 s but moved a sample's low threshold by 18 mV with 2 ns of tracking. With 5 ns of tracking and one warm-up conversion it takes about 38 s at ss_cold under load, against a share of 24 s.
- **pre overshot both rails by 39 to 66 mV at every corner, in every conversion (stress bench, extracted sampler).** Three causes, found on a short copy of the stress bench (30 ns ramp, 170 ns). In the shared driver preb came through one stage fewer than pre and switched 114 ps (ff_cold) to 278 ps (ss_cold) before it, so the falling preb kicked pre, still held high, over vdd through their 10 fF of coupling. At the end of p1, p1e fell while pre was held low by a 0.75 um NMOS and coupled 10.5 fF onto it (-51 mV at tt, -63 mV at ff_cold). And pre's edges were 310 ps (tt) to 440 ps (ss_cold), outside the 80 to 200 ps of a switch gate. pre and preb now have a driver of their own (clockgen_predrv): a last stage of 2.9/7.6 um into 26 fF on pre, 2.8/6 um into 13 fF on preb, and a small first stage on the preb side that keeps preb 10 to 80 ps behind pre, so the node still at its rail is never kicked past it. pre's edges are 86 to 196 ps, and it passes the rails by 9.7 to 25.9 mV (stress bench, sim). Thirteen sizings were tried on the short bench. A driver that put pre 63 to 87 ps ahead of p1 was dropped, a preb 80 to 172 ps behind pre was kicked 28.7 mV past vdd, and 15 fF on the shared input cut the tt gap before p1d from 0.32 to 0.27 ns. Stage ff_cold: pre_gap_ns 0.236, nonoverlap_ns 0.535. vgs: precharge_err_mv 14.05 (tt) and 38.90 mV (ss_cold), against 27.8 and 52.0 before, since the faster pre edge leaves more of the pulse for the precharge.
- **gm in each bootstrap was kicked 59 mV above vdd at every end of p1 at ff_cold (stress bench, extracted sampler).** In the shared driver p1b has one stage fewer than p1, and it rose 92 ps (ff_cold) to 235 ps (ss_cold) before p1 fell. Its rise coupled through xmpd onto gm, which only the 0.3 um xmgu held at vdd, and the dummy xmpx on p1 acted too late. xmgu (x147 and x152 of the extracted core) therefore set excess_operation_mv at 53.1 (tt) and 58.6 mV (ff_cold). p1 and p1b now have a driver of their own, the shared clockgen_driver with a 0.9 um pull-down in place of 2.7 um in the first stage of the p1b side (pull_down_ratio 6). Only the rise of p1b is delayed, to 25 (ff_cold), 42 (tt), 74 (ss_cold) and 72 ps (ss_hot) after the fall of p1, and p1b still falls 59 to 143 ps before p1 rises. gm now stays within 17 to 20 mV of vdd, and excess_operation_mv is 40.5 (tt), 49.2 (ss_cold), 39.3 (ss_hot) and 49.5 mV (ff_cold). The worst devices are now the sub-ADC's force PMOS (tt and ff_cold) and the last PMOS of the p1 driver at ss_cold, where p1b kicks p1 49 mV below vss as p1 starts, as it did before (stress bench, sim). The smaller gate load on p1int_b moves the fall of p1 earlier, so nonoverlap_ns is 0.576 (ff_cold) and 2.138 (ss_cold) against 0.526 and 1.985, and p1e_lead_ns is 0.350 and 0.979 against 0.396 and 1.118. pre_gap_ns (0.229 and 0.598), residue_err_mv (0.273 and 0.272), power_mw at tt (0.739, stage bench, sim), dvgs_mv (9.54 at tt and 10.55 mV at ff_cold) and precharge_err_mv (14.09 and 14.56 mV, vgs bench) did not move. sfdr_db fell from 107.5 to 105.1 dB at tt and from 91.1 to 89.7 dB at ss_hot (sampler bench), far above its 66 dB. One sizing was tried and dropped, on a short copy of the stress deck (30 ns ramp, 300 ns) and then on the full bench:
  - A 9 um pull-up in the same first stage, so that p1b falls 79 to 196 ps before p1 rises, kept p1 within 32 mV of vss at ss_cold. But the larger load on p1int_b moved the end of p1 about 0.1 ns later, and the sampling switches' gate-to-body fault with the over-range tone then read 56.9 mV at ss_hot and 47.8 mV at ss_cold. That reading depends on whether a time step falls while vg passes VIN + 0.3 V.
- **With p1b's own driver the start-up common mode settled outside its window at ff_cold (startup bench, CI run of d0d4544).** p1b now rises after p1 falls, so the CMFB's switches on cmfb and on the refresh plates open in the other order and leave a different charge on cmfb. The output common mode settled 5.17 mV above vcm at ff_cold against 2.47 mV with the old driver on the same tree (startup bench, sim), and settle_ns read the run's length. It read 2.47 (tt), 1.02 (ss_cold) and 3.28 mV (ss_hot), all above vcm. xmb1 and xmb2, the pair that centres the common mode against xma, went from 19 um (5 percent under half of xma) to 19.3, 19.6 and 20 um, which moved every corner down by about 1 mV for each 0.3 um. At 20 um, half of xma, the error is -0.73 (tt), -2.07 (ss_cold), -0.52 (ss_hot) and 2.27 mV (ff_cold), settle_ns is 200.7, 401.5, 251.5 and 150.3 ns, and pm_dm_deg and pm_cm_deg at ff_cold are 67.03 and 70.28 degrees (ota_loop). The charge that the CMFB switches leave is not removed at its cause, so the offset still moves with their edges.

## Whole stage

- **The stage's operating point failed.** The same floating nodes, now all together. The stage benches ramp the supply over 50 ns from zero (uic).
- **The first stage run read a 5.3 percent gain error.** The residue was read on the next-stage load after its top plates had been reset to vcm. Each bottom plate floats with about 14 fF of parasitic against 250 fF, so the reset moved the held difference by 5.3 percent of the residue. The load's plates now float until the next p2, as a real next stage's would until its own amplify phase. With the gain error fitted out, the first run left 0.18 mV.
- **The stage bench took over 35 minutes of CPU.** A 20 ps print step caps ngspice's internal step at 20 ps. The step is 0.5 ns, and the local truncation error sets the step on the edges. The run takes 16 minutes at tt.
- **The second stage run read a gain of 1.0074 on both the input and the reference terms.** Once p2 fell, the next-stage load's own track switches injected a charge that depends on the output level onto its floating top plates, and the bottom plates' parasitic turned part of it into a change of the plate difference. The next stage never sees this, because its held charge is fixed at the fall of p2e. The residue is now read halfway between the falls of p2e and p2, while the load still follows the output.
- **The residue error at ss_cold was 1.06 mV, and swung by about 1 mV around zero residue.** Only ss_cold showed it, so the suspect was the next-stage load's track gate (6 um NMOS at minimum length with a 12 um PMOS), at its weakest with both outputs near mid-supply. A level-dependent share of the load's bottom-plate switch charge can then leave through the top plates when p2e falls. The load's track NMOS is now 12 um at L = 0.5 um and its bottom-plate switches are 2 um, which removed the error. The residue error is now 0.24 to 0.31 mV at every corner (stage bench, sim).
- **The summing nodes stepped below vss at the start of p2 with the over-range tone, to -140 mV (xn) and -111 mV (xp) at ss_cold, -63 mV at ss_hot (stress bench, extracted core).** The drains of the bottom-plate switches were then up to 140 mV forward. On a short copy of the stress deck at ss_cold the cause is not the plate step alone. In p1 the OTA runs open loop, and xp and xn differ by 4 to 10 mV while the plates track the input, so the OTA drives its outputs against the 2.7 kohm output reset (0.45 and 0.72 V at the end of p1). In the gap before p2 the reset is off and the outputs slew on to 0.14 and 0.80 V. At p2 the Cf plate, near 0.86 V, falls onto that output, and with the Cs plates floating until the selects arrive (6.8 ns into p2 at ss_cold) the summing node follows about 0.72 of the step. An earlier decision cannot help, since the minimum comes 0.7 ns into p2, and a default at D = 0 adds Cs (vcm - VIN) in the same direction. Attempts (stress bench in operation and stage bench, sim):
  - The first-stage outputs of the OTA shorted outside p2 (quick deck, ss_cold): the minimum rose from -140 to +67 mV. This is the fix that was kept, below.
  - A default select with every Cs plate on vrefp, from the start of p2 only: -157 mV at ss_cold, because it arrived about 0.8 ns after the step. With the output reset held through the gap as well: -94 mV.
  - The default from the end of p1 until the decision, with the reset through the gap: the summing nodes stayed at +100 mV or more at every corner, but the residue error rose to 0.611 mV at ss_cold and 0.549 mV at ss_hot (from 0.251 and 0.266), because the OTA is driven toward twice the input until the decision, and the sampling switches reached 64.2 mV gate to body at ss_hot.
  - The default ending one delay into p2, the vrefp switches as stacks whose second device opens only in p2: +58.9 mV at ss_cold and every summing-node junction reverse-biased, with residue errors of 0.262 to 0.322 mV. But the stacks' inner nodes were kicked 200 to 276 mV above vdd at the end of p2, the floating Cs plates rose to 1.151 V after the default, 70.9 mV past the supply, and the new gate's inner node 61 mV. forward_operation_mv rose to 275.8 mV at ss_cold. Not kept.
  The OTA core now shorts firstp to firstn through a transmission gate (xeqn, 2 um at L = 0.5 um, and xeqp, 2 um) while p2 is low. The gate opens on the rising p2 itself, so the amplify phase keeps its whole length, and the core takes p2 and p2b as ports. The benches that place the core alone (amplify_phase, the open-loop copy of ota_step) hold it in its p2 state. At ss_cold the outputs end the gap at 0.55 and 0.51 V, and the lowest summing node from 650 ns on is +68.8 (ss_cold), +90.5 (ss_hot), +96.4 (tt) and +111.9 mV (ff_cold), so every summing-node junction stays reverse-biased (stress bench, extracted core). The worst junctions in operation are still the charger's well, at 175.9, 183.6, 227.3 and 276.5 mV. Gates of 4 um gave +71.4 mV at ss_cold but took 0.8 degrees off the differential margin at ff_cold, and 1 um gave +55.8 mV on a copy of the stress deck. The 4 um run also read 51.7 mV of oxide stress at ss_cold, on the sampling switch x38 gate to body as vg falls at the end of p1 (29.0 mV in the run without the short). The waveforms of the two runs agree within a millivolt there, and only the time point at which the gate passes VIN + 0.3 V differs, so this is the open sampler row (51.7 mV in sampler_stress) and not the short. With 2 um the margins are 67.09 and 70.38 degrees at ff_cold (67.48 and 70.55 before) and 74.58 and 74.70 degrees at ss_hot (ota_loop). residue_err_mv is 0.175 (tt), 0.248 (ss_cold), 0.227 (ss_hot) and 0.162 mV (ff_cold), against 0.250, 0.270, 0.270 and 0.271, with no code error, and power_mw is 0.738 at tt (stage bench). step_err_mv rose from 0.0007 to 0.0142 mV at ss_cold, because the bench's step used to start from the 148 mV that the open-loop OTA had built up in p1 in the step's own direction, and now starts from 3 mV. It is 0.0096 (tt), 0.0182 (ss_hot) and 0.0063 mV (ff_cold), so the worst corner reads less than its 0.0206 mV before. The model settles each amplify phase from the output reset, which the stage now follows more closely, and agreement_mv at ss_hot is 0.0155 against 0.126 mV, sndr_db 56.30 against 56.28 dB, and the OTA noise at the input 357.2 against 357.6 uV (model bench). settle_ns is unchanged at 351.5 (ss_cold), 251.5 (ss_hot) and 150.3 ns (ff_cold), and the settled common-mode error moved from 2.86 to 2.77 mV at ss_hot and from 2.45 to 2.47 mV at ff_cold (startup bench).
- **A 100 ns power-up ramp fails the oxide rows (stress bench with its ramps at 100 ns, sim, extracted sampler).** The first amplify phase ends while the OTA is still starting, and its outputs and the Cf plates fall below vss. The flip switches xfnp and xfpp then pass the supply by 192.1 mV gate to drain at tt, and by 145.9 mV at ss_cold, where the CMFB's p1b dummies reach 199.9 mV. The stress bench keeps its 600 ns ramp, under which the rows hold, and the README and datasheet state that condition. A supply-good signal that holds the stage in p1 until the OTA can carry it is not built.

## Layout of the sampler

The sampler is drawn by layout/sampler.py from its own schematic: each MOS is the kit's PCell with a gate bar and source and drain straps (a PMOS with its well tap, an NMOS with a substrate tie every 8 um), each capacitor is a cap_cmim PCell with two risers, and the nets run on Metal4 tracks in a channel between the MOS row and the capacitors. Metal3 risers come up from the transistors and Metal5 risers down from the plates, so the two never meet.

- **NBL.a failed beside every PMOS well tap.** The kit's ntap1 PCell carries its own nBuLay patch, and the deck also derives nBuLay from any NWell wide enough, so the two left slivers under 1 um. The script drops the tap's patch; the derived layer alone is clean.
- **V1.c1 failed at every Via1 on a single strip.** One source or drain strip is 0.16 um wide, narrower than a via. Every Via1 now sits on a 0.30 um Metal1 pad.
- **M3.b failed between a pin's Metal3 pad and the next riser.** The 0.38 um pads left 0.20 um. The risers are 0.24 um wide and land on the via without a pad.
- **M5.e and M5.f failed beside the capacitor plates.** A plate wider than 5 um needs 0.6 um to a line that runs beside it for 10 um, and the risers of the MDAC row run past the dummy row's plates. Risers keep 0.6 um from every plate, which sets the unit pitch.
- **TM1.a failed at the small units.** The band that takes a top plate out to its via left a 0.07 um jog against the PCell's inset top plate. The band now spans the plate's full width as one rectangle.
- **LVS refused the schematic's wire loads.** cparasitic is an ideal element with nothing to draw. Once the core is drawn its wiring is extracted, so the sampler and bootstrap schematics carry no estimated wire loads.
- **The first extracted stage run missed the residue by 1.9 mV at ss_cold.** A riser from each unit's top plate ran beside its own bottom-plate riser and past floating dummy units, so the summing node coupled 4.8 fF to s1p, 5.0 fF to s2p and 11.0 fF to fp. The top plates now meet in one strap above the row with one riser left of the ring, the dummies are tied to ground, and each bottom-plate switch sits under its plate net's riser. The couplings are now 1.10, 1.07 and 2.18 fF, the same for every unit within 0.03 fF.
- **On the extracted core the boost was slow at ss_cold and VGS varied by 146.7 mV (vgs bench, extracted).** The bootstrap's 22 devices were spread along 100 um of the transistor row, and every net had one channel track over its whole span, sorted by name. The inner nodes ran beside each other for tens of microns: z carried 45.7 fF (11.9 fF to tn, 9.1 fF to p), c 48.1 fF and gm 24.4 fF, driven by 0.3 um to 2 um devices. The script now orders the bootstrap as one group by a seeded search that shortens its inner nets (p, z and c weighted three times), packs the channel's tracks by span so short nets share a track, puts vg and p on their own tracks beside the last ground shield with an empty track above, and ties the substrate every 8 um instead of beside every NMOS. z is now 23.4 fF, c 26.2 fF, gm 7.0 fF and p 41.1 fF. dvgs_mv is 8.0 (ss_cold), 11.5 (tt), 12.9 (ss_hot) and 16.1 mV (ff_cold) on the extracted core (vgs bench), and the switch resistance at ss_hot is 37.5 ohm (ron bench, extracted).
- **The extracted stage missed the residue at ff_cold, by 1.12 mV with the first layout and 1.60 mV with the compact one (stage bench).** The error followed the next level rather than the conversion's own: about -1.5 mV whenever a large positive residue was followed by a distant level. Each level stepped 0.1 ns after the clock rise, 0.3 ns before the next stage took the residue on the fall of p2e, and the step of up to 0.41 V on each input reached the output through the open sampling switches and the plate wiring (fp couples 2.3 fF to vinp on the extracted core), with no time for the loop to recover. The summing-node charge itself was conserved to 0.01 fC from the sampling instant to the end of p2. A DC input holds through its conversion's hold, so tools/staircase.py now steps each level 2 ns after the clock rises. The residue error is 0.271 mV at ff_cold and 0.241 mV at tt on the extracted core (stage bench, sim).
- **The sub-ADC thresholds missed at ss_cold and ss_hot on the first extracted core (subadc bench).** The bench tracks for 5 ns to keep its 80 runs short, and the boost of the first layout had not finished by then at the slow corners, so the plates stopped short of VIN and most samples ended at the edge of the bisection window. With the compact bootstrap both rows hold there: err_high_mv spans -11 to -1 mV (sigma 3.7 mV) at ss_cold and -13 to -1 mV (sigma 4.3 mV) at ss_hot, and err_low_mv -1 to 13 mV (sigma 4.5 mV) and -17 to 15 mV (sigma 7.4 mV) (subadc bench, extracted, 20 samples a corner).
- **With the extracted sampler, the operating points of ota_step (tt, ss_hot, ff_cold) and of the deadline bench (ss_cold) failed with timestep too small (CI run).** In ota_step it was the DC gain sweep, which solved the whole unpowered stage together with the open-loop copy of the OTA. Every stage source is now set to 0 V before the sweep and the copy has its own vcm source. The deadline bench starts from 0 V (uic) with its latches set by .ic. Both give figures at every corner: step_err_mv 0.0031 to 0.0135 mV, gain_min_db 76.36 dB at ss_cold, 2 of 2 forced and 0 select errors (ota_step and deadline benches, extracted).
- **On the compact core the phases kicked each other and the bootstrap's node c (sampler_stress bench, extracted).** Every phase runs the whole half on its own track, and packing had put them side by side: pre coupled 38 fF to p1e and 36 fF to preb, p1d 31 fF to p1b, and c 6.2 fF to p1e and 6.1 fF to pre. With p1, pre and p1e rising together, c was lifted about 0.18 V above p, and the precharge PMOS saw 181 to 190 mV past the supply between gate and drain. Each phase now has an empty track on either side, and the vdd track separates the phases from the packed inner nets. The phase-to-phase couplings are 5.6 to 10.9 fF and c no longer couples to any phase.
- **The precharge error on the extracted core was 25.9 (tt) to 43.5 mV (ss_cold) against 5 mV with the first bootstrap, and is 27.8 (tt) to 52.0 mV (ss_cold) with the present one (vgs bench, CI run).** The wiring adds about 60 fF to vg, and the NMOS pair does not bring it to VIN between 0.35 and 0.55 V within the 1.1 ns of pre. At tt the error rises from 16 mV at 0.35 V to 26 mV at 0.5 V and is under 2.5 mV once the PMOS conducts. A 1.5 um dummy in place of the 1 um one (half the channel of xmtn) gave 42.9 and 25.4 mV, so channel charge is not the main part. A pre of about 2 ns (delay capacitors of 6 um in place of 3.6 um) gave 9.5 (ss_cold) and 10.4 mV (tt), but VGS then varied by 25.3 mV at tt against its 20 mV limit, so it was not kept. The row stands open.
- **The switch resistance read 53.7 ohm at ss_hot with the first extracted core (ron bench).** The replica's gate takes the lowest settled VGS of the transient, which the slow boost lowered. With the compact bootstrap it reads 37.5 ohm.
- **Isolated p-wells needed a check of the extraction first.** The sampling switches now sit in their own p-wells, each over nBuLay with its p-tap, inside an NWell ring tapped to vdd (nmosi.b, c and d). signoff's Magic extraction gives the well its own node, and LVS fails when the schematic puts the switches' body on vss instead (tried on the drawn sampler). Magic extracts no capacitance between the well and the nBuLay, so that junction is not in the extracted netlist.

## Model

- **The first SNDR of the model was 52.7 dB (ss_cold) and 53.0 dB (tt) against 56 (model bench, extracted core).** The OTA noise was integrated from .noise of the open-loop copy in the ota_step circuit, whose outputs carry no load, so its noise reached past 1 GHz. It came to 635 uV at the input. The noise now comes from .noise of the amplify phase itself (benches/amplify_phase.spice, the ota_loop circuit with the stage's own capacitors, switches and next-stage load), with the bench-only 100 Mohm DC paths made noiseless. That gives 322 to 358 uV at the input, about 16 nV/rtHz at the OTA input over the closed-loop bandwidth of about 110 MHz, plus about 100 uV of flicker noise from 1 kHz.
- **The SNDR was then 55.1 (ss_hot) to 55.5 dB (ff_cold).** The mismatch term moved the Cs/Cf ratio and the split of the two Cs units each by 3 sigma of one half. Each half's units are independent of the other's, and the differential residue averages the two, so the differential sigma is the single-half sigma over the square root of 2. The 20-seed run of the MDAC gain (make mdac-gain, tt) gave a gain sigma of 0.069 percent of the Cs/Cf ratio, against 0.078 percent for the differential ratio from the kit's coefficient and 0.110 percent for one half. With the differential sigma and both modes at 3 sigma together, the SNDR was 55.7 to 56.3 dB (model bench parameters, 55.7 at ss_hot).
- **Both mismatch modes at 3 sigma at once is a 4.2-sigma point.** The term now takes the worst point of the 3-sigma circle of the two independent modes, searched over 24 angles with the noise off so that the noise draw never picks it. The SNDR is 56.27 (ss_hot) to 56.86 dB (ff_cold) in the CI run of d12d4be, with the Cs/Cf ratio 0.23 percent off. Without mismatch it is 57.0 dB at ss_hot, so the OTA noise is the term that leaves the row little margin. A quieter OTA (sinks of lower gm/ID, or a wider input pair) is the remedy if the margin must grow.
- **The model's stage run took 6.1 minutes at ss_cold.** The agreement run uses a relative tolerance of 1e-3 and a 1 ns print step, which take 2.5 minutes and moved no residue by more than 25 uV against the stage bench's own settings. The ron and ota decks of the model use 1e-3 as well, because their figures enter the model at the level of a few tenths of a percent. The bench took 3.4 to 3.7 minutes a corner on its own, and 3.1 to 5.4 minutes in the four CI runs beside the other benches.
- **The mismatch point was chosen on the tone after the switch's tracking error and the kT/C draw (found on a second reading of the model after the CI runs).** Its docstring says it is chosen with no noise, and the reported ratio error was taken on the clean tone, so at tt and ff_cold the SNDR used another point of the circle than the one reported. The point is now chosen on the clean tone, before either term is added, and a test holds it there. The SNDR moved by at most 0.012 dB (56.285 to 56.274 dB at ss_hot).
- **The calibrated offsets did not reproduce their own conversions (tests/test_model_bench.py).** The offsets were scaled by the settling factor and were computed on top of the offsets already in the parameter file. They are now added after settling, and calibration starts from zero offsets.

## Logic and flow

- **Icarus 12 rejected the first testbench.** It has no `continue`, and its `$fgets` does not read into a string. The testbench reads each vector line into a wide vector and checks its first character for a comment, so both Icarus 12 and 13 run it.
- **A code register without its reset branch still came out known in the reset test.** The falling edge of rst_n loaded the sum into it. The reset test checks the outputs before any clock edge and on the first clocks after release, and its test case uses a register clocked on clk alone.
- **A misspelled net went through the flow to a passing result.** Yosys only warned about an implicit net and an undriven output. The flow bench fails on any yosys warning other than its note on processes.
- **The router started with 9 spacing markers on Metal3 of the clock net.** They were gone by its second iteration. KLayout's DRC of the final GDS finds 13 density errors, all for rules over 800 um windows or the whole chip, which a 95 um block cannot meet on its own. The flow bench counts the router's markers and antenna nets, not these.

## CI time

- **The benches took 381 bench-minutes in a clean-clone run against the plan's 200.** The stage, sampler and subadc benches are most of it, and ngspice spends nearly all of its time evaluating the PSP devices, so KLU and a larger print step gained little (about 10 percent on the sampler bench at a 250 ps step). Trapezoidal integration in place of gear cut the vgs bench's CPU time from 6.0 to 4.5 minutes at tt (dvgs_mv moved by 0.05 mV) and left the stage bench's residue at ff_cold at 0.271 mV, so the stage and vgs benches use it. A charge tolerance of 1e-13 halved ota_step (step_err_mv moved by 0.0002 mV) but moved the start-up common mode by 8 mV at ss_hot, so startup keeps the default. Six warm-up conversions in ota_step in place of eight doubled step_err_mv at ss_cold. The ron bench holds the clock low in its replica run and prints every 0.2 ns, 2.6 minutes down to 1.1 minutes at ss_hot. The clean-clone runs took 360 bench-minutes (c2d27b8, with the crossed corners sharing the machine), 337 (a12b4af) and 260 (9a2cb7b, with nothing else running). With the model, logic and flow benches the runs of 54efe68, 23fba71, f88430c and d12d4be took 285, 229, 298 and 273 (model 17, 13, 21 and 16), each alone on the machine, so the line stands open.
- **The clean-clone run of 1207e6c took 48.6 minutes on 8 cores, about 266 bench-minutes of benches and 33 of faults, against 200 in all.** On a machine with 2 cores that is past the 120-minute limit of CI. ngspice spends about nine tenths of a run in loading the PSP devices (38 of 42 s in a subadc run at ss_cold), and the extracted sampler has 126 MOS instances where its schematic has 68, because every finger is extracted as a device of its own. So only fewer time points, fewer Newton iterations or fewer conversions help. Each change was compared with the unchanged bench at the same corner and load (runs of `signoff sim` under build/exp, not kept):
  - stage bench, reltol 1e-3 in place of 1e-4: 769 s against 1515 s at ss_cold, the same D in all 40 conversions, no residue moved by more than 45 uV, residue_err_mv 0.272 against 0.251. Kept.
  - subadc bench, trapezoidal integration: 43 s against 61 s at ss_cold, and the same thresholds in the nominal run at ss_cold and in four mismatch samples at ss_hot. Kept.
  - sampler bench, trapezoidal integration: 1232 s against 1483 s at tt, sfdr_db 112.5 against 102.5 dB. With reltol 1e-3 as well, 914 s, but sfdr_db fell to 90.5 (tt) and 80.4 dB (ss_hot), the simulator's own floor rather than the circuit's, so that was dropped. A record of 32 samples with 15 cycles (9.375 MHz) in place of 64 with 31 keeps every harmonic up to the 15th on a bin of its own, since the run has no noise. With trapezoidal integration it took 449 to 469 s against 1483 s and gave 97.0 (ss_hot) and 109.6 dB (tt), before the pre driver changed. Kept. In the clean-clone run of 0a446f8, with the new pre driver, it reads 107.5 (tt), 91.1 (ss_cold), 91.1 (ss_hot) and 100.5 dB (ff_cold).
  - stress bench, trapezoidal integration: excess_operation_mv 55.33 against 53.56 mV at tt, and reltol 1e-3 with gear 50.41 mV. Both move the overshoot that the row judges, so the bench keeps gear at 1e-4.
  - startup bench, trapezoidal integration: no faster at ss_hot, and settle_ns moved from 251.5 to 201.5 ns, so it keeps gear.
  - In the clean-clone run of 0a446f8 the benches took 231 bench-minutes and the faults 31, 262 in all, and .ci/run 44 minutes on 8 cores: stage 26, subadc 52, sampler 28, with stress 35, startup 25, model 21 and vgs 19 a quarter to a third above their minutes in the run of d12d4be with the same content, because all 8 cores stayed busy for longer. The subadc bench's 80 runs of 13 conversions are the largest line, and every conversion it drops costs resolution or range of the bisection, so the line stays open (signoff/pending, ci_time).
- **A second round of cuts on the subadc, startup, model and vgs benches, each against the unchanged bench at the same corner (runs of `signoff sim` and of the same decks under build/exp, not kept).** With the other work on the machine the CPU time of one unchanged run moved by up to a fifth (the startup bench took 276 and 335 s with the same 74822 iterations), so the iteration counts that ngspice's `rusage` prints are given beside the seconds. Almost all of a run goes into the steps after clock edges. At each corner of a pulse source ngspice cuts the step to a tenth of the edge and lets it double from there, and after the clock generator's own edges the truncation error holds the step near 50 to 100 ps for several nanoseconds. A longer print step, KLU or a looser absolute tolerance change little of that, and only a looser relative tolerance shortens it.
  - vgs bench, reltol 3e-4 in place of 1e-4, one settling conversion in place of two, and KLU: 169 s against 262 s at ss_cold, 167 s against 283 s at ff_cold, and 180 s against 264 s at tt with both runs side by side. dvgs_mv reads 8.200 against 8.202 mV (ss_cold), 10.563 against 10.562 mV (ff_cold) and 9.599 against 9.542 mV (tt), precharge_err_mv 39.04 against 38.90, 14.39 against 14.50 and 14.22 against 14.05 mV, and the phase-order figures stay within 10 ps. vg_track_err_mv, which no row judges, reads 1.87 against 1.63 mV at ff_cold and 228 against 223 mV at ss_cold. Kept. Without the tolerance change the single settling conversion moved dvgs_mv and precharge_err_mv by less than 0.001 mV at ff_cold, and vg_track_err_mv by 0.12 mV.
  - vgs bench, reltol 1e-3: 21728 iterations against 45571 at ss_cold, but precharge_err_mv moved by 0.76 mV at ff_cold (15.26 against 14.50). Dropped. Steps of up to 1 ns in place of the 100 ps print step took 38882 iterations, but vg_track_err_mv read 0.79 against 1.63 mV at ff_cold, because the peaks of the droop fall between the points. Dropped.
  - subadc bench, the pause of each conversion at 15.3 ns, on the corner of the pc edge, in place of 15.2 ns: 9567 iterations against 9742 and 2049 time points against 2101 for the nominal run at ss_cold, with the same thresholds there and in four mismatch samples at ss_cold (151 s against 175 s for the four) and at ff_cold. Kept.
  - subadc bench, reltol 3e-3: 7996 iterations and 35 s against 44 s with the same nominal thresholds, but in the four samples at ss_cold the high threshold of one moved from 5 to 9 mV and another stopped at 138 ns with 'timestep too small'. reltol 1e-2 moved both nominal thresholds by 2 mV. A print step of 2 ns took the same 2100 points, and abstol 1e-10 the same iterations. Dropped. Each conversion takes about 160 time points, nearly all of them at the 17 corners of the bench's phases, and the phases already follow the clock generator at ss_cold, so the bench's time is set by its 13 conversions and 80 runs.
  - startup bench, KLU: the same 13477 time points and the same figures (settle_ns 351.5 ns, cm_error_mv 0.494 at ss_cold), with factoring and solving 15.4 s against 22.0 s of about 300 s. Kept. An itl4 of 30 left the 5543 rejected points as they were, so every rejection is a truncation-error rejection, and maxord=3 changed nothing either. A truncation tolerance of twice the default (trtol=14) took 54136 iterations against 74822 at ss_cold, but settle_ns moved by a clock period there, from 351.5 to 301.5 ns (cm_error_mv 0.532 against 0.494), while ss_hot kept 251.5 ns. Dropped, as trapezoidal integration was.
  - model bench, steps of up to 1 ns in both runs of the ron deck: 8963 iterations against 11135, the settled VGS 0.12 mV higher and the switch resistance 0.01 ohm lower. The stage run now stops 10 ns after its last period in place of 50, since the last residue is read as p2e and p2 fall, and gives the same conversions. sndr_db reads 56.697 against 56.695 dB and agreement_mv 0.1283 in both at ss_cold, and the run took 5.1 against 5.0 minutes, within the machine's spread. Kept. Steps of up to 2 ns in the stage run took 2 percent fewer iterations and moved residues by up to 95 uV, so it keeps 1 ns.
  - Together these take about 7 bench-minutes off vgs and a few off the model, startup and subadc lines, against the 62 that CI is over. The subadc line cannot reach its budget this way, and the rest of the gap needs fewer bench runs or fewer MOS instances in the extracted sampler (126 where its schematic has 68). For scale, the nominal subadc run at ss_cold took 27 s on the schematic sampler against 34 s on the extracted one, side by side.
  - In the clean-clone run of ac3347c, with these cuts, the first-stage short and the p1 driver, the benches took 202 bench-minutes and the faults 26, 228 in all, and .ci/run 39 minutes on 8 cores: subadc 43, stress 32, sampler 27, stage 25, startup 22, model 18, sampler_stress 13 and vgs 12. The line stays open (signoff/pending, ci_time).
- **The full-scale levels lengthen the stress bench from 1150 to 1250 ns.** In the clean-clone CI run of 0762bfe it took 8.5 to 8.9 minutes a corner, 35 in all against 32 in the run of ac3347c. The benches took 188 bench-minutes and the faults 25, 213 in all, and .ci/run 36 minutes on 8 cores, so the stress, subadc and startup lines still stand over their budgets. A second clean-clone run, of 2fe7863 (documents only), gave identical figures in 245 bench-minutes and 42 minutes, with subadc at 59 and startup at 25, which on 2 cores comes to about 123 minutes, past the 120-minute limit of CI.
