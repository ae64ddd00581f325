Design review
=============

The plan was reviewed before design work against the requirements alone, and again after the
first transistor cut, and once more after the whole specification was built. Each finding is a
case that the plan or the built stage failed. DR, R2, R3 and R4 findings were worked as hand
estimates without simulation; L findings come from the clean-clone run of the first cut, and M
findings from the clean-clone run of 1207e6c. The fix, the test or run that answers the finding, and its result are kept
in the table below.

Figures are schematic unless they say extracted. "CI run" is .ci/run in a clean clone of commit ac3347c, which runs ``signoff run`` on both configurations in signoff/, and "CI run of 0762bfe" the same after the sampling switches moved into isolated p-wells; "run of d12d4be" is the clean-clone run before the first bench cuts and the pre driver, and "run of 0a446f8" the clean-clone run before the first-stage short, the p1 driver and the second bench cuts. "sim" is ``signoff sim
signoff/stage.toml BENCH --corner C``. The crossed corners are run by ``make crossed``
(doc/crossed_corners.md). Open rows stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 25 6 24 18 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - DR1
     - After its pulse the precharge gate's PMOS turned back on above about 0.67 V and drained the
       boost capacitor, and its NMOS saw 1.95 V gate to drain at ff_cold.
     - high
     - PMOS gate driven inside the bootstrap (low in pre, on node P after), n-well on P. NMOS
       reaches the gate through the vdd-gated xmtg. pre ends before p1d.
     - vgs bench (vg_track_err_mv, precharge_err_mv); stress bench
     - VGS varies by 8.2 to 10.5 mV over the input range at the end of tracking on the extracted
       core, so the PMOS no longer drains the boost capacitor (vgs bench, CI run). The precharge
       error is 14.0 (tt), 38.9 (ss_cold), 16.0 (ss_hot) and 14.5 mV (ff_cold) against 5 mV: open.
       The gate of the precharge devices stays within the supply on the extracted sampler at tt,
       ss_hot and ff_cold (sampler_stress bench, CI run).
   * - DR2
     - Minimum-length switches near 0.6 V stop conducting at ss_cold.
     - high
     - Summing and comparator nodes reset to vrefn. D = 0 splits Cs between the references.
       Longer channels or transmission gates where 0.35 to 0.85 V must pass.
     - ron and ron_mdac benches; vgs bench at ss_cold
     - Sampling switch 29.1 ohm at mid-range at ss_hot on the extracted core (ron bench, CI run),
       and 14.5 to 30.9 ohm at the six crossed corners. Flip gate 948 ohm, output reset 2.7 kohm,
       reference switches 497 and 325 ohm at ss_cold. The precharge gate is still too slow near 0.55
       V (DR1).
   * - DR3
     - One sampling switch per half shorted the output to a reference in every p2.
     - high
     - One switch per separately switched plate group, all on the half's boosted gate.
     - stage bench; sampler bench
     - Residue error 0.175 (tt), 0.249 (ss_cold), 0.228 (ss_hot) and 0.165 mV (ff_cold) on the
       extracted core, 0 code errors at every corner (stage bench, CI run). The stage bench does not
       print the reference currents over p2.
   * - DR4
     - Reading the held value on floating plates gives a false spur near -66 dB.
     - medium
     - The sampler bench drives the plates through the MDAC (D = 0, outputs at vcm) and reads
       the summing-node differential late in p2.
     - tests/test_held_reading.py
     - Passes: with the plates driven in p2 the reading moves by less than 2 uV; with floating
       plates it moves by 45 mV.
   * - DR5
     - A 55 degree loop rings and needs about 26 ns to settle to 0.2 mV at ss_hot.
     - high
     - Phase margin of 65 degrees by design, GBW of 200 MHz at ss_hot, 72 dB over the swing at
       ss_cold.
     - ota_step bench (settling every corner, dc_gain at ss_cold)
     - gain_min_db is 76.4 dB at ss_cold and step_err_mv 0.0206 mV or less at every corner (ota_step
       bench, CI run, extracted sampler).
   * - DR6
     - A fixed reference-select delay switched on the previous D at ss_cold.
     - high
     - Selects wait for each comparator's ready signal up to a deadline; one latched D feeds the
       MDAC and dh, dl.
     - stage bench (points 20, 5, 1 and 0.1 mV either side of each threshold); deadline bench
       (rows deadline_forced and select_agreement)
     - deadline_forced is 2 of 2 and select_errors 0 at every corner (deadline bench, CI run,
       extracted sampler) and at the six crossed corners. code_errors is 0 of 40 at every corner in
       the stage bench, the 1 mV and 0.1 mV points included.
   * - DR7
     - The loop bench had no DC operating point for the summing and CMFB nodes.
     - medium
     - Bench-only DC paths of 100 Mohm, open at crossover, and a check that voids the margins
       unless the operating point matches the switched stage.
     - ota_loop bench, now loaded by the stage's own cells
     - The summing nodes sit at 0.350 to 0.353 V and the outputs at 0.601 to 0.606 V in the
       operating point, against 0.337 to 0.342 V and 0.596 to 0.600 V at the end of p2 in the
       startup bench. Phase margins 67.0 to 76.0 degrees differential and 70.3 to 76.7 degrees common-mode (ota_loop bench, CI run, with the extracted sampler).
   * - DR8
     - The model could not agree within 0.3 mV with noise, offsets and injection left out.
     - medium
     - Agreement is run with noise and offsets off on the transistor run's own points; injection
       and settling come from block runs.
     - model bench at tt with noise on and off; tests/test_measure.py and tests/test_model.py (a
       residue paired with another conversion's D must fail)
     - Both tests pass. At tt the model's SNDR is 56.78 dB with noise and 60.25 dB without it (model
       bench, run of d12d4be), and the agreement, with noise and comparator offsets off, is 0.024 mV (0.018 to 0.039 mV over the corners, against 0.3; model bench, CI run, extracted core).
       Charge injection and kick enter as an offset for each D from three calibration conversions
       of the same run, which are not among the eight.
   * - DR9
     - SC CMFB with small refresh capacitors could not settle within 2000 ns.
     - medium
     - Refresh equal to sense (100 fF), and settling defined on output common mode and tail
       current.
     - startup bench, every corner
     - settle_ns 200.7 (tt), 401.5 (ss_cold), 251.5 (ss_hot) and 150.3 ns (ff_cold), measured
       against vcm and the designed 80 uA tail (startup bench, CI run). At the six crossed corners settle_ns is 150.4 to 301.3 ns, with the common mode between 2.4 mV below and 3.6 mV above vcm (make crossed on ac3347c); it had missed at ff_hot_low and ff_cold_wcs (5.6 and 5.2 mV above vcm) before xmb was re-centred.
   * - DR10
     - CI would have taken about 175 minutes on 8 cores.
     - medium
     - Budget of 200 bench-minutes, 20 mismatch samples, short benches.
     - tools/bench_minutes.py on the full run; the README's bench table
     - 188 bench-minutes of benches and 25 of faults in the CI run of 0762bfe, 213 against the
       plan's 200 with faults (228 in the CI run, 262 in the run of 0a446f8). .ci/run took 36
       minutes on 8 cores; a second run of 2fe7863 took 245 and 42 minutes. Open (signoff/pending,
       ci_time); see M1.
   * - DR11
     - The stress rows could not see power-up, an over-range input or the extracted core.
     - high
     - Power-up ramp with a 0.55 V tone, terminals from the run's own netlist, probed nodes
       labelled in the layout, and a planted fault in the drawn core.
     - stress bench; sampler_stress bench on the extracted core; planted layout fault
     - The benches read every MOS of their own netlists, the extracted core's included. With the
       switches in isolated p-wells (S1) the drawn sampler alone reads 39.4 to 42.6 mV at every
       corner, and the planted layout fault is caught at 741.1 mV, the pull-down NMOS carrying about
       vdd + VIN gate to drain (sampler_stress bench, CI run of 0762bfe). Closed.
   * - DR12
     - Capacitor mismatch was not in any budget.
     - low
     - Stated in the budget and carried by the model.
     - 20-seed run of the MDAC gain at tt (make mdac-gain, outside CI), beside the model's
       mismatch term
     - MDAC gain 1.99887 mean, sigma 0.00069, 1.99762 to 1.99999 over 20 samples, so the Cs/Cf
       ratio's sigma is 0.069 percent. The model's term uses 0.078 percent for the differential
       ratio (the kit's 1 percent um over the square root of 82.4 um2, over the square root of 2
       for two independent halves), at the worst point of its 3-sigma circle with the Cs split.
       Mismatch alone takes the SNDR from 61.4 to 59.6 dB at ss_hot (model bench, run of d12d4be),
       and the whole SNDR is 56.29 dB there (model bench, CI run).
   * - R2.1
     - The next stage had no sampling edge of its own. Sampling 0.2 ns after the flip switches
       opened would cost about 1.3 mV at the residue.
     - high
     - Output phase p2e falls before p2 at every corner and is the next stage's sampling edge.
       The residue is read on the next-stage load after that edge.
     - stage bench (p2e_lead row, residue held by the next-stage load)
     - p2e leads p2 by 0.38 ns at ff_cold and 0.61 to 1.02 ns elsewhere (stage bench, CI run), and
       by 0.41 ns or more at the crossed corners (make crossed on ac3347c).
   * - R3.1
     - The CI table could not hold with the benches as described (about 310 bench-minutes).
     - high
     - Each line set from a timed run at ss_cold and the content cut to fit.
     - tools/bench_minutes.py on the full run; the whole .ci/run time
     - 228 bench-minutes with faults in the CI run against 200. Open (signoff/pending, ci_time); see
       M1 and R4.5.
   * - R3.2
     - The precharge PMOS's floating n-well is forward-biased during power-up.
     - high
     - Every floating n-well follows the higher of the nodes its p+ diffusions touch.
     - stress bench over the power-up ramp, worst three devices named
     - Open: the well switch is not kept. The charger PMOS's well on P is 481 to 666 mV forward
       during the supply ramp, because P lags vdd (stress bench, CI run). Five well switches were
       tried for operation (M2); the ramp is taken up with the power-down mode.
   * - R3.3
     - The VGS budget left out the terms that broke the first cut.
     - high
     - VGS split into precharge error, boost step, droop and an extraction allowance, each
       printed by the vgs bench.
     - vgs bench at every corner, on the extracted core
     - On the extracted core dvgs_mv is 9.6 (tt), 8.2 (ss_cold), 9.1 (ss_hot) and 10.5 mV (ff_cold)
       (vgs bench, CI run), after the bootstrap was drawn as one compact group with its inner nets
       on short tracks. The precharge error, 14.0 to 38.9 mV, stays open (DR1).
   * - R3.4
     - Layout wiring can unbalance Cs and Cf by more than the residue budget.
     - high
     - Every Cs and Cf unit sees the same wiring; the summing node leaves the MDAC row through one
       strap above it, with no plate riser under it.
     - residue row on the extracted core; the extracted coupling of the summing node; the model's
       agreement row, with Cs/Cf read from the extracted netlist at each corner
     - The model reads Cs/Cf as 0.99976 to 0.99980 (model bench, run of d12d4be) and agrees with the
       transistors within 0.039 mV at every corner (model bench, CI run). In the extracted core the summing node couples 1.10 fF to s1p, 1.07 fF to s2p and 2.18 fF to
       fp (two units), within 0.03 fF a unit. A first layout with a riser beside each unit gave 4.8,
       5.0 and 11.0 fF and moved the residue by 1.9 mV. Residue error 0.165 to 0.249 mV on the
       extracted core, 0 code errors at every corner (stage bench, CI run).
   * - R3.5
     - The start-up row could never fail.
     - high
     - settle_ns compares the output common mode with vcm and the tail current with its designed
       value over at least 2000 ns past the ramp, and prints the run's length when it never
       settles.
     - startup bench; tests/test_startup.py (a slowly decaying common mode must fail)
     - The tests pass, the decaying case among them. settle_ns 200.7 (tt), 401.5 (ss_cold), 251.5 (ss_hot) and 150.3 ns (ff_cold), measured against vcm and the designed 80 uA tail (startup
       bench, CI run).
   * - L1
     - Both stress rows 316 to 418 mV at every corner; 280 to 350 of 471 MOS over 50 mV.
     - high
     - Delay stages as minimum inverters into MIM capacitors, capacitors on stacked inner nodes,
       tapered drivers, threshold switches that hold past p2, the bootstrap on the topology of
       Eo et al., Fig. 4.
     - stress bench, every corner, worst three devices and a count by block
     - excess_mv is 40.5 (tt), 49.2 (ss_cold), 39.3 (ss_hot) and 49.4 mV (ff_cold), and forward_mv
       481.3 to 665.7 mV (stress bench, CI run, extracted sampler), against 316 to 418 mV in the
       first cut. No device of 548 passes 50 mV on the oxide row at any corner. At ff_cold 67 pass
       it on the junction row: the sampler 50, the OTA 11, the MDAC 4, the next-stage load 2. The
       oxide row is met and the junction row open.
   * - L2
     - VGS variation 27.6 mV at ss_hot; precharge error 15.6 mV at ss_cold.
     - high
     - New bootstrap, 1.8 pF boost capacitor, smaller devices on the boosted nodes.
     - vgs bench, every corner
     - On the extracted core dvgs_mv is 9.6 (tt), 8.2 (ss_cold), 9.1 (ss_hot) and 10.5 mV (ff_cold)
       (vgs bench, CI run). The precharge error is 14.0 to 38.9 mV, open (DR1).
   * - L3
     - The vgs bench loaded the plates with ideal switches.
     - medium
     - The mdac cell (D = 0) and the subadc cell on clockgen phases load the plates.
     - vgs bench
     - Done; no ideal switch is left in any bench.
   * - L4
     - ota_loop, ota_step and startup built the MDAC and next-stage load by hand with other sizes.
     - high
     - The three benches instantiate sampler, mdac, next_stage and clockgen.
     - ota_loop, ota_step, startup
     - Phase margins 67.0 to 76.0 degrees differential and 70.3 to 76.7 degrees common-mode
       (ota_loop bench, CI run, with the extracted sampler).
   * - L5
     - settle_ns was measured against its own last sample.
     - high
     - measure/startup.py against vcm and the designed 80 uA tail.
     - tests/test_startup.py; startup bench
     - settle_ns 200.7 (tt), 401.5 (ss_cold), 251.5 (ss_hot) and 150.3 ns (ff_cold), measured
       against vcm and the designed 80 uA tail (startup bench, CI run).
   * - L6
     - The staircase rose about 16 mV a conversion, so no conversion started from a distant
       residue.
     - medium
     - 40 levels in a fixed scrambled order (every seventh level of the sorted list), so the
       residue jumps by 0.28 V at least and 0.42 V on average.
     - stage bench, every corner
     - Residue error 0.175 (tt), 0.249 (ss_cold), 0.228 (ss_hot) and 0.165 mV (ff_cold) on the
       extracted core, 0 code errors at every corner (stage bench, CI run). Each level now steps 2
       ns after the clock rises, once the next stage has taken the previous residue; a step 0.3 ns
       before that edge had cost up to 1.6 mV.
   * - L7
     - One subadc mismatch run stopped with timestep too small, so the threshold rows had no
       figure.
     - high
     - The decision latches start from .ic and one warm-up conversion runs first.
     - subadc bench, 80 runs
     - All 80 runs finish. The absolute mean plus 3 sigma is at most 39.4 mV (+VREF/4) and 35.6 mV (-VREF/4), both
       at ff_cold, against 60 mV (subadc bench, CI run, extracted sampler).
   * - L8
     - No run had driven a comparator to its deadline.
     - medium
     - Deadline bench with both inputs of each comparator on one node.
     - deadline bench (rows deadline_forced, select_agreement)
     - deadline_forced is 2 of 2 and select_errors 0 at every corner (deadline bench, CI run,
       extracted sampler) and at the six crossed corners.
   * - L9
     - doc/ and docs/ both existed and the review was kept twice.
     - low
     - One folder, doc/, and this one table.
     - (files)
     - Done.
   * - R4.1
     - A sampling-switch body that follows VIN keeps the oxide fault or forward-biases a sub-ADC
       plate when p1d rises.
     - high
     - A fixed body bias in an isolated p-well while en is high, returned to vss in power-down.
     - sampler_stress at every corner on the extracted core; both stress rows
     - Built for operation (S1): isolated p-wells at 39 to 44 mV from a divider on vrefn.
       sampler_stress reads 40.7 (tt), 42.6 (ss_cold), 39.4 (ss_hot) and 41.1 mV (ff_cold), and the
       layout fault is caught at 741.1 mV (CI run of 0762bfe). The return to vss comes with en.
   * - S1
     - Full-scale levels at ss_cold and ss_hot: switch gate to body 58.5 mV past vdd, body at vss.
     - high
     - Isolated p-wells near 40 mV; boundary crossings interpolated.
     - stress bench, oxide_fullscale
     - Met, 49.4 mV worst (CI run of 0762bfe).
   * - R4.2
     - No transistor can hold a floating well below its threshold on the supply ramp, so one
       stress figure over the whole run hides what happens in operation.
     - high
     - The stress post prints the oxide and junction figures on the ramp (before 650 ns) and in
       operation apart, with the worst three devices and a count by block of each; project rows
       oxide_operation and junctions_operation hold operation to 50 mV at every corner.
     - stress bench, every corner; tests/test_measure.py (a fault placed on either side of the
       boundary, a boundary past the run)
     - The tests pass. In operation the oxide is 40.5 (tt), 49.2 (ss_cold), 39.3 (ss_hot) and 49.4
       mV (ff_cold), met, and the junctions 223.4, 175.7, 181.7 and 271.0 mV; on the ramp 38.5,
       48.7, 38.9 and 47.6 mV, and 541.9, 665.7, 562.5 and 481.3 mV (stress bench, CI run).
       junctions_operation is open (M2). The ramp's three attempts and the 20 us ramp come with the
       power-down mode.
   * - R4.5
     - The CI table could not hold its 200 bench-minutes with the faults' reruns in it.
     - high
     - Each line from the slowest recorded run at ss_cold, the faults line holding every bench that
       a fault reruns, a reserve of 12.
     - tools/bench_minutes.py, which prints every line with its budget, faults included
     - Measured against budget in the CI run: stage 25/32, subadc 43/26, sampler 27/26, stress
       32/18, startup 22/12, model 18/14, vgs 12/10, sampler_stress 13/10, ota_step, ota_loop, ron
       and deadline 10/8, logic and flow 2/4, faults 26/26; 228 in all. Open (ci_time); see M1.
   * - M1
     - CI took 48.6 minutes on 8 cores, about 266 bench-minutes of benches and 33 of faults
       against 200, past the 120-minute limit on a machine with 2 cores.
     - high
     - The stage bench at reltol 1e-3 (the same D everywhere, no residue moved by more than 45 uV at
       ss_cold), the subadc bench with trapezoidal integration (the same thresholds in the nominal
       run and four mismatch samples), the sampler bench on 32 samples of a 9.375 MHz tone with
       trapezoidal integration. Then the vgs bench at reltol 3e-4 with one settling conversion and
       KLU (dvgs_mv within 0.06 mV), the subadc pause on the pc edge, KLU in the startup bench, and
       steps of up to 1 ns in the model's ron deck with a shorter stage run, each against the
       unchanged bench. Trapezoidal integration or reltol 1e-3 on the stress bench, and trapezoidal
       integration or twice the truncation tolerance on the startup bench, moved the figures that
       their rows judge, so they were not kept. No row lost a corner or a mismatch sample.
     - tools/bench_minutes.py on the CI run; the whole .ci/run time
     - 202 bench-minutes of benches and 26 of faults, 228 in all, and 39 minutes on 8 cores (CI
       run), against 262 and 44 minutes in the run of 0a446f8 and 299 in that of 1207e6c. About 114
       minutes on 2 cores, under the 120-minute limit, but subadc (43 against 26), stress (32
       against 18) and startup (22 against 12) stay over their lines. Open (ci_time).
   * - M2
     - The charger's n-well on P is 177 to 277 mV forward after every fall of clk, not only on the
       ramp, because P falls below vdd as the gate charge returns into q.
     - high
     - Tried: a well on the higher of P and vdd (p side gated by z, vdd side gated by vg), in four
       versions, with xmzu widened and q slowed so xmt opens before P falls. The best gave 60 to 76
       mV, DRC clean and LVS matched, but loaded vg with a VIN-dependent capacitance (dvgs_mv 19.5
       to 20.4 mV against 20) and left the sampling switches 65.2 mV gate to body at ss_hot
       (sampler_stress). A fifth, with no wide gate on vg (switches gated by z, vdd, c and p, and a
       1 um pull-up gated by vg), gave 274.5, 128.7 and 124.0 mV at ff_cold on a short stress deck,
       because z stays at q until vg has fallen and carries the well down with P. The analysis in
       doc/design-notes.md shows why: the boost leaves the capacitor short by vdd Cg/(Cb + Cg), so P
       must dip unless refilled as q falls, and no node that moves before q falls can open a p-side
       switch without loading vg. Not kept.
     - stress bench, junctions_operation; vgs; sampler_stress
     - Open: 223.4 (tt), 175.7 (ss_cold), 181.7 (ss_hot), 271.0 mV (ff_cold) in operation (stress
       bench, CI run), 22 devices of the sampler past 50 mV at each corner. With the charger at 2.2
       um beside the isolated p-wells, 220.8, 172.8, 178.8 and 267.9 mV (CI run of 0762bfe).
       signoff/pending (junctions_operation, junctions).
   * - M3
     - At the start of p2 with the over-range tone the summing nodes reach -140 mV at ss_cold and
       -63 mV at ss_hot, forward-biasing the bottom-plate switches' drains.
     - high
     - The OTA core shorts its first-stage outputs (firstp, firstn) through a transmission gate (2
       um at L = 0.5 um and 2 um) while p2 is low, opening on the rising p2, so the open-loop OTA no
       longer drives its outputs apart in p1 and the gap. The core takes p2 and p2b as ports, and
       the benches that place it alone hold it in its p2 state. Four select and reset variants tried
       before it each broke the residue or added junctions (doc/design-notes.md).
     - stress bench in operation; stage bench for the residue
     - The summing nodes stay at +72 mV (ss_cold), +90 mV (ss_hot), +94 mV (tt) and +107 mV
       (ff_cold) or above from 650 ns on, so no summing-node junction is forward (stress bench, CI
       run). Residue error 0.165 to 0.249 mV against 0.250 to 0.271 before, phase margins 67.0
       degrees differential and 70.3 degrees common-mode at ff_cold, step_err_mv 0.0199 mV or less,
       agreement_mv 0.018 to 0.039 mV (CI run). Closed.
   * - M4
     - pre overshoots both rails by 39 to 66 mV at every corner; gm of the bootstrap is kicked 59
       mV above vdd at ff_cold.
     - medium
     - pre and preb have a driver of their own, preb kept 10 to 80 ps behind pre so the node still
       at its rail is never kicked past it, and pre's edges 86 to 196 ps into 26 fF. p1 and p1b have
       a driver of their own too, whose p1b side has a 0.9 um pull-down in its first stage, so p1b
       rises 25 (ff_cold) to 74 ps (ss_cold) after p1 falls and the dummy on p1 takes back the kick
       of xmpd on gm. With p1b later the CMFB's switches left the output common mode 5.17 mV above
       vcm at ff_cold (startup bench, CI run of d0d4544), so xmb1 and xmb2 went from 19 to 20 um,
       half of xma, to re-centre it.
     - stress bench, every corner; stage and vgs benches for the phase order and precharge
     - pre passes the rails by 9.7 to 25.9 mV (stress bench, sim). gm stays within 17 to 20 mV of
       vdd (stress bench, sim), and oxide_stress and oxide_operation are met at every corner: 40.5
       (tt), 49.2 (ss_cold), 39.3 (ss_hot) and 49.4 mV (ff_cold), set by the sub-ADC's force PMOS
       and the p1 driver's last PMOS (stress bench, CI run). pre_gap_ns 0.23 ns and nonoverlap_ns
       0.58 ns at ff_cold; the start-up common mode is -2.07 to 2.27 mV from vcm and settle_ns at
       most 401.5 ns (CI run). sfdr_db fell to 105.1 (tt) and 89.7 dB (ss_hot) from 107.5 and 91.1.
       Closed.
   * - M5
     - In a fresh clone ``make`` stopped at once, because no GDS of the sampler was there.
     - high
     - ``make`` and ``make sim`` draw the sampler first.
     - ``make`` in a fresh clone of 0a446f8 with an empty HOME
     - It drew the sampler, ran the stage bench at tt in 6 minutes and printed its figures
       (residue 0.25 mV, 0.739 mW, 0 code errors), exit 0.
   * - R4.3
     - Power-down cannot reach 1 uA while ibias and vcm stay up.
     - high
     - en gates the bias source, the stage holds ibias at vss and opens the vcm divider, and the
       current is summed over vdd, vrefp, vrefn, vcm and ibias.
     - powerdown bench at every corner
     - Not built: the stage has no en input and no powerdown bench yet.
   * - R4.4
     - Leaving power-down into p1 leaves the sub-ADC plates floating under the p1e reset.
     - high
     - en sampled on the fall of clk, so the first active phase is a whole p2.
     - stress bench with en lowered and raised among the conversions
     - Not built: the stage has no en input yet.
