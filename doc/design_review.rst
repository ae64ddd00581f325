Design review of the plan
=========================

The plan was reviewed before design work against the requirements alone. Each finding below is
a case that the plan failed, worked as a hand estimate without simulation.
The fix went into the plan, and the test or run that covers it is named here. Results are kept
in the review table of the project (docs/review.md).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - After its pulse the precharge gate's PMOS turned back on above about 0.67 V and drained the
       boost capacitor, and its NMOS saw 1.95 V gate to drain at ff_cold.
     - high
     - PMOS gate driven inside the bootstrap (low in pre, on node P after), n-well on P. NMOS
       reaches the gate through a vdd-gated NMOS. pre ends before p1d.
     - vgs bench (track error, precharge error); stress bench
   * - DR2
     - Minimum-length switches near 0.6 V stop conducting at ss_cold.
     - high
     - Summing and comparator nodes reset to vrefn. D = 0 splits Cs between the references.
       Longer channels or transmission gates where 0.35 to 0.85 V must pass.
     - ron and ron_mdac benches at ss_cold; vgs bench at ss_cold
   * - DR3
     - One sampling switch per half shorted the output to a reference in every p2.
     - high
     - One switch per separately switched plate group, all on the half's boosted gate.
     - stage bench; sampler bench
   * - DR4
     - Reading the held value on floating plates gives a false spur near -66 dB.
     - medium
     - The sampler bench drives the plates through the MDAC (D = 0, outputs at vcm) and reads
       the summing-node differential late in p2.
     - test of the reading with a plate capacitance that acts after sampling
   * - DR5
     - A 55 degree loop rings and needs about 26 ns to settle to 0.2 mV at ss_hot.
     - high
     - Phase margin of 65 degrees by design, GBW of 200 MHz at ss_hot, 72 dB over the swing at
       ss_cold.
     - ota_step bench at every corner
   * - DR6
     - A fixed reference-select delay switched on the previous D at ss_cold.
     - high
     - Selects wait for each comparator's ready signal up to a deadline; one latched D feeds the
       MDAC and dh, dl.
     - stage runs at ss_cold near each threshold
   * - DR7
     - The loop bench had no DC operating point for the summing and CMFB nodes.
     - medium
     - Bench-only DC paths open at crossover, and a check of the operating point against the
       switched stage.
     - ota_loop bench
   * - DR8
     - The model could not agree within 0.3 mV with noise, offsets and injection left out.
     - medium
     - Agreement is run with noise and offsets off on the transistor run's own points; injection
       and settling come from block runs.
     - model bench; residue tests with the wrong conversion's D
   * - DR9
     - SC CMFB with small refresh capacitors could not settle within 2000 ns.
     - medium
     - Refresh at least 0.4 times sense, and settling defined on output common mode and tail
       current.
     - startup bench at ss_cold and ff_cold
   * - DR10
     - CI would have taken about 175 minutes on 8 cores.
     - medium
     - Budget of 200 CPU-minutes, 20 mismatch samples, short benches.
     - bench minutes recorded in the README; the CI time
   * - DR11
     - The stress rows could not see power-up, an over-range input or the extracted core.
     - high
     - Power-up ramp with a 0.55 V tone, terminals from the run's own netlist, probed nodes
       labelled in the layout.
     - stress bench; planted layout fault
   * - DR12
     - Capacitor mismatch was not in any budget.
     - low
     - Stated in the budget and carried by the model.
     - 20-seed run of the MDAC gain
   * - R2.1
     - The next stage had no sampling edge of its own. Sampling 0.2 ns after the flip switches
       opened would cost about 1.3 mV at the residue.
     - high
     - Output phase p2e falls before p2 at every corner and is the next stage's sampling edge.
       The residue is read on the next-stage load after that edge.
     - stage bench (p2e_lead_ns row, residue held by the next-stage load)
