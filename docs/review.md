# Review table

Each finding of the design review of the plan (doc/design_review.rst) is answered by a test or a run of this project. The results below are from schematic simulation. "Full run" is `signoff run signoff/stage.toml` on the committed benches, as .ci/run ran it in a clean clone; "sim" is `signoff sim signoff/stage.toml BENCH --corner C`.

| Finding | Test or run | Result |
|---|---|---|
| DR1 precharge gate after its pulse | vgs bench, every corner (full run): vg_track_err_mv, the largest move of vg - vin after p1d, and precharge_err_mv, vin - vg just before p1d. Stress bench, every corner (full run). | vg holds to within 0.62 to 0.90 mV over the track at every corner, so the boost capacitor is not drained. The precharge error is 2.6 mV at tt but 15.6 mV at ss_cold, 5.0 at ss_hot and 5.5 at ff_cold, against the plan's 5 mV: open. The stress rows fail (see DR11). |
| DR2 switches near mid-supply | ron bench (sampling switch and precharge gate) and ron_mdac bench (flip, reset and reference switches), by sim at ss_cold and ss_hot. The switch_resistance row holds the sampling switch to 40 ohm at ss_hot in every full run. vgs bench at ss_cold. | At ss_cold the sampling switch is 38.7 ohm at mid-range and 43.4 ohm at worst, the precharge gate 2.9 kohm, the flip gate 948 ohm, the output reset 2.7 kohm, and the reference switches 497 ohm (vrefp) and 325 ohm (vrefn). dvgs_mv is 16.9 mV at ss_cold. The precharge gate is too slow at ss_cold (DR1). |
| DR3 one switch for Cs and Cf | Stage bench, every corner (full run): one switch per plate group; the residue and code rows. Sampler bench, every corner. | With separate switches the residue follows 2 VIN - D VREF within 0.24 to 0.31 mV at every corner (sim) and the sampler's SFDR is 97.3 dB or more at every corner (full run). The stage bench does not print the reference currents over p2. |
| DR4 reading the held value | tests/test_held_reading.py: a plate capacitance that grows with the plate voltage and acts only after sampling, read as the sampler bench reads. | Passes: with the plates driven in p2 the reading moves by less than 2 uV; with floating plates it moves by 45 mV. |
| DR5 settling of a two-pole loop | ota_step bench: step_err_mv 20 ns after a 0.5 V step, gain_min_db at the swing ends. Rows settling (every corner) and dc_gain (ss_cold). | By sim: step_err_mv 0.0045 (tt), 0.0012 (ss_cold), 0.064 (ss_hot), 0.0049 mV (ff_cold), all under 0.2 mV. gain_min_db 79.5, 76.9, 72.4 and 83.3 dB. Phase margins 70.8 to 76.1 degrees (full run). |
| DR6 reference selects on a fixed delay | Stage bench, every corner: 16 points at 20, 5, 1 and 0.1 mV either side of each threshold, with code_errors counting any conversion whose D disagrees with its residue. | code_errors is 0 of 48 at every corner (sim), with the same latched D on the MDAC and on dh, dl. No run has yet driven a comparator to its deadline. |
| DR7 loop bench operating point | ota_loop bench prints the summing-node and output common mode of its operating point and prints no passing margin if they miss 0.35 V by 20 mV or 0.6 V by 10 mV. | The operating point is within 2 mV at every corner. Against the switched stage, the output common mode settles 12 mV low at ss_hot (startup bench), which the loop bench does not see. |
| DR8 model agreement | tests/test_measure.py: a residue paired with another conversion's D must fail, and so must a residue of swapped sign. | Both tests pass. The model and its bench are not built yet (signoff/pending). |
| DR9 CMFB start-up | startup bench, every corner (full run): settle_ns and the output common mode at cycles 1, 2, 5 and 10. | settle_ns is 48 to 148 ns, under 2000 ns at every corner. Refresh and sense capacitors are equal (50 fF). |
| DR10 CI time | Bench minutes from the full run (tools/bench_minutes.py), in the README. | About 316 bench-minutes in all, over the plan's 200: the sampler bench (about 20 minutes a corner) and the 80 sub-ADC mismatch runs (118 minutes together) are most of it. .ci/run took 41 minutes on 8 cores in a clean clone. Open. |
| DR11 stress cases | Stress bench, every corner: power-up ramp with inputs and references ramping, then a 0.55 V tone; terminals of every MOS from the run's own expanded netlist (measure/stress.py), failing if any has none. | The bench reads 471 devices. excess_mv is 316 to 418 mV and forward_mv 319 to 418 mV: fast clock edges couple through the gate-drain capacitance of long-channel delay inverters (subadc and clockgen), and boosted bootstrap nodes cross the limits on their edges. Open. The planted layout fault waits for the drawn core. |
| DR12 capacitor mismatch | 20-seed run of the MDAC gain. | Not built yet (signoff/pending): it belongs with the model. |
| R2.1 next stage's sampling edge | Row p2e_lead (every corner), and the stage bench's residue read on the next-stage load between the falls of p2e and p2. | p2e leads p2 by 0.26 ns at ff_cold and 0.35 to 0.52 ns elsewhere (sim). |
