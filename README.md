# amendedsamplestage

amendedsamplestage is the first stage of a 10-bit, 20 MS/s pipelined ADC for a radio receive baseband, in IHP SG13G2 with 1.2 V sg13_lv devices. It has no front sample-and-hold. A constant-resistance bootstrapped switch samples the 1.0 Vpp differential input onto the MDAC and sub-ADC capacitors at once. The stage resolves 1.5 bits (D = -1, 0, +1 at -VREF/4 and +VREF/4, VREF = 0.5 V) and passes the residue 2 VIN - D VREF to the next stage.

The bootstrap is the Abo-Gray switch with the precharge gate of Eo et al., "A 1.8 V 40-MS/sec 10-bit 0.18-um CMOS Pipelined ADC using a Bootstrapped Switch with Constant Resistance", Section II.C and Fig. 4. A transmission gate, fired by the short pulse pre, sets the sampling gate to VIN before p1d connects the boost capacitor, so the charge shared with the gate parasitic no longer depends on VIN. A PMOS gated by the boosted gate refills the boost capacitor while the switch is off, and the gate is pulled down through a vdd-gated NMOS into the capacitor's bottom plate, so in normal operation no device of the bootstrap carries more than the supply. One boosted gate per half drives every sampling switch of that half, MDAC and sub-ADC alike, so their tracking time constants match. The sampling switches sit in isolated p-wells held about 40 mV above vss by a divider on vrefn. With their body at vss, a gate boosted from an input at 0.85 V would pass the supply plus 50 mV to the body before the channel inverts.

```
            clk
             |
        [clockgen] -- p1 p1e pre p1d p2 p2e pc (and complements)
             |
 vinp/vinn --+--[sampler: bootstrap x2, one boosted gate a half driving a switch
             |   per plate group; Cs, Cf and sub-ADC units; bottom-plate switches]
             |        | MDAC plates        (drawn)   | sub-ADC plates
             |     [mdac: reference, flip and           [subadc: threshold switches,
             |      output reset switches]               2 StrongARM, latches, decode]
             |        | summing nodes                   | dh dl, selects -> mdac
             |     [ota: two-stage Miller, SC CMFB]
             |        |
             +--> voutp/voutn --> next stage, sampled on the fall of p2e
```

Each block is a hand-written SPICE subcircuit in cells/, and cells/stage.spice connects them. doc/blocks.md gives every block's ports and the phase order. The sampler, with both bootstraps, is drawn by layout/sampler.py and simulated extracted in every stage bench.

## Results

The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C) and ff_cold (1.32 V, -20 C). "CI run" is `.ci/run` in a clean clone of commit 0762bfe, the last to change a cell, bench, measurement or configuration, which runs `signoff run` on signoff/sampler.toml and signoff/stage.toml. It ended SIGNOFF PASS on the sampler and SIGNOFF OPEN on the stage, exit 0, in 36 minutes on 8 cores. The commits after it change documents only, but for fa1cd52, which draws the pin pads and well taps of layout/sampler.py through shared helpers. Its drawn sampler has the same polygons and labels as before, and passes DRC and LVS, but it was not run through .ci/run. doc/datasheet.md holds every row at every corner, written from the same run by tools/datasheet_table.py. Every stage bench simulates the sampler extracted from its layout (capacitance only) and every other block from its schematic, so a figure is "extracted" where the sampler carries it and "schematic" where it does not. signoff prints "met on the schematic" for every row of the stage configuration, because the other blocks are schematics. Rows that miss stand in signoff/pending.

| Row | Limit | Result | Netlist | Run |
|---|---|---|---|---|
| Sampler SFDR, 9.375 MHz tone, 32 samples | at least 66 dB, every corner | 107.3 (tt), 90.9 (ss_cold), 91.9 (ss_hot), 102.8 dB (ff_cold) | extracted | sampler bench, CI run |
| Sampler SFDR at tt (stretch) | at least 72 dB | 107.3 dB | extracted | sampler bench, CI run |
| Switch VGS variation over the input range | at most 20 mV, every corner | 9.8 (tt), 8.3 (ss_cold), 9.3 (ss_hot), 10.9 mV (ff_cold); the 10 mV stretch misses at ff_cold | extracted | vgs bench, CI run |
| Residue error against 2 VIN - D VREF | at most 1.0 mV, every corner | 0.294 (tt), 0.258 (ss_cold), 0.240 (ss_hot), 0.311 mV (ff_cold) | extracted | stage bench, CI run |
| Conversions missing the ideal code by more than 1 LSB | 0, every corner | 0 of 40 at every corner | extracted | stage bench, CI run |
| Sub-ADC threshold error, 20 mismatch samples | at most 60 mV at 3 sigma, every corner | worst 34.9 mV (+VREF/4) and 32.2 mV (-VREF/4), both at ff_cold | extracted | subadc bench, CI run; the absolute mean plus 3 sigma |
| Differential and common-mode phase margin | at least 55 degrees, every corner | 67.0 to 76.0 and 70.3 to 76.7 degrees | extracted sampler, schematic OTA | ota_loop bench, CI run |
| OTA bias and CMFB start-up | at most 2000 ns, every corner | 200.7 (tt), 401.5 (ss_cold), 251.5 (ss_hot), 150.3 ns (ff_cold) | extracted | startup bench, CI run |
| Power | at most 1.4 mW at tt | 0.73 mW | extracted | stage bench, CI run |
| Oxide stress over the supply | at most 50 mV, every corner | 40.6 (tt), 49.2 (ss_cold), 39.3 (ss_hot), 49.4 mV (ff_cold) | extracted | stress bench, CI run |
| Junction forward bias | at most 50 mV, every corner | 539.9 (tt), 663.9 (ss_cold), 560.4 (ss_hot), 479.2 mV (ff_cold), open | extracted | stress bench, CI run |
| Oxide stress of the drawn sampler alone | at most 50 mV, every corner | 40.7 (tt), 42.6 (ss_cold), 39.4 (ss_hot), 41.1 mV (ff_cold) | extracted | sampler_stress bench, CI run |
| DRC and LVS of the drawn sampler | 0 errors, 106 devices and 29 ports match | 0 errors, match | layout | signoff/sampler.toml, CI run |
| SNDR with an ideal 9-bit back end, 9.497 MHz at -0.5 dBFS | at least 56 dB, model, every corner | 56.85 (tt), 56.74 (ss_cold), 56.39 (ss_hot), 57.05 dB (ff_cold) | model, parameters from block runs on the extracted core | model bench, CI run |
| Model against transistors, largest residue difference | at most 0.3 mV, every corner | 0.023 (tt), 0.044 (ss_cold), 0.019 (ss_hot), 0.021 mV (ff_cold) | model against its own short stage run, extracted | model bench, CI run |
| Stage-code logic against the model's vectors | 0 failures | 0 of 309 vectors | RTL in Icarus | logic bench, CI run |
| Outputs unknown after reset | 0 | 0 | RTL in Icarus | logic bench, CI run |
| Setup and hold slack, slow and fast corners, 5 percent derate | not negative | 33.99 ns setup (slow), 0.205 ns hold (fast) | routed logic | flow bench, CI run |
| Routing and antenna violations | 0 | 0 | routed logic | flow bench, CI run |

The project adds rows of its own for the budgets and orderings that these rest on:

| Row | Limit | Result | Netlist | Run |
|---|---|---|---|---|
| Non-overlap of p1 and p2 | at least 0.4 ns | 0.57 ns (ff_cold) to 2.11 ns | schematic clock generator, extracted sampler load | stage bench, CI run |
| p1e falls before p1 | at least 0.1 ns | 0.34 ns (ff_cold) to 0.97 ns | schematic clock generator, extracted sampler load | stage bench, CI run |
| p2e, the next stage's sampling edge, falls before p2 | at least 0.1 ns | 0.38 ns (ff_cold) to 1.02 ns | schematic clock generator, extracted sampler load | stage bench, CI run |
| pre ends before p1d rises | at least 0.1 ns | 0.23 ns (ff_cold) to 0.63 ns | schematic clock generator, extracted sampler load | stage bench, CI run |
| Boosted gate against VIN before p1d | at most 5 mV | 15.2 (tt), 40.6 (ss_cold), 17.3 (ss_hot), 15.8 mV (ff_cold), open | extracted | vgs bench, CI run |
| Sampling-switch resistance at mid-range, ss_hot | at most 40 ohm | 28.8 ohm | extracted | ron bench, CI run |
| Closed-loop error 20 ns after a 0.5 V step | at most 0.2 mV | 0.0203 mV (ss_hot) or less | extracted sampler, schematic OTA | ota_step bench, CI run |
| OTA gain at the ends of the swing, ss_cold | at least 72 dB | 76.4 dB | extracted sampler, schematic OTA | ota_step bench, CI run |
| Comparators forced by the deadline with equal inputs | 2 of 2, every corner | 2 of 2 at every corner | extracted sampler, schematic sub-ADC | deadline bench, CI run |
| Select pairs disagreeing with dh, dl after a forced decision | 0, every corner | 0 at every corner | extracted sampler, schematic sub-ADC | deadline bench, CI run |
| Oxide stress over the supply from the first conversion after the ramp | at most 50 mV, every corner | 40.6 (tt), 49.2 (ss_cold), 39.3 (ss_hot), 49.4 mV (ff_cold) | extracted | stress bench, CI run |
| Junction forward bias from the first conversion after the ramp | at most 50 mV, every corner | 220.8 (tt), 172.8 (ss_cold), 178.8 (ss_hot), 267.9 mV (ff_cold), open | extracted | stress bench, CI run |
| Oxide stress over the supply over four full-scale levels, each input at 0.85 V in turn | at most 50 mV, every corner | 40.5 (tt), 49.1 (ss_cold), 39.1 (ss_hot), 49.4 mV (ff_cold) | extracted | stress bench, CI run |

At the six crossed corners of tools/crossed.toml, run outside CI, every row that holds at the locked corners holds too, start-up included, where the output common mode settles within 2.4 mV below and 3.6 mV above vcm (doc/crossed_corners.md, `make crossed` on ac3347c). It was not run again with the isolated p-wells of the sampling switches.

### Stress on the ramp and in operation

The stress bench ramps the supply, references and bias over 600 ns with the clock running, then converts four full-scale levels and eight conversions of a 9.53 MHz tone of 0.55 V differential peak, 10 percent past full scale. The levels put vinp at 0.85 V and at 0.35 V in turn, each set 10 ns into p2 and moved in 2 ns, so the boosted gate of each half rises twice from an input at 0.85 V. The oxide rows are judged with the supply, references and bias ramping together over 600 ns with the clock running (stress bench). A 100 ns ramp fails them at the flip switches. Gate to body counts until the gate is more than 0.3 V past the nearer channel end. The post takes it at each crossing of that boundary as well, interpolated between the simulator's points, since a boosted gate crosses the last few tens of millivolts before it in picoseconds.

The post splits every figure at 650 ns, one clock period after the ramp, into the ramp and operation, judges the full-scale levels (650 to 850 ns) on their own, and logs the worst three devices of each with a count by block of the devices past 50 mV. The locked rows take the whole run. In the CI run the devices past 50 mV were:

| Corner | Oxide, ramp | Oxide, operation | Junction, ramp | Junction, operation |
|---|---|---|---|---|
| tt | none | none | sampler 78, OTA 7, MDAC 4, clock generator 1, next-stage load 2 | sampler 22 |
| ss_cold | none | none | sampler 66, OTA 3, MDAC 2, next-stage load 4 | sampler 22 |
| ss_hot | none | none | sampler 54, OTA 3, MDAC 2, next-stage load 2 | sampler 22 |
| ff_cold | none | none | sampler 74, OTA 11, MDAC 4, next-stage load 2 | sampler 22 |

No device passes 50 mV on the oxide rows. The worst are the sub-ADC's force PMOS (49.44 mV at ff_cold) and the last PMOS of the p1 driver (49.16 mV at ss_cold). The sampling switches stay 24.5 mV (ss_hot) or more inside the limit gate to body in operation, where they reached 58.5 mV over the supply with their body at vss (stress bench, sim on the circuit before the isolated p-wells). In operation the junctions past 50 mV are the charger's n-well on p after every end of p1 (173 to 268 mV) with the devices beside it on p. The sampling switches' junctions are at most 10.5 mV forward in operation (ff_cold), where the Cf plates dip to about vss between p2 and p1 with the tone. On the ramp p lags vdd, the OTA, MDAC plates and next-stage load are kicked past the rails while the supply rises, and the plates of the sampling switches sit below their well bias by up to 156 mV (ff_cold). doc/design-notes.md gives the attempts at each.

## Ports

| Port | Direction | Level |
|---|---|---|
| vinp, vinn | in | 0.6 V common mode, 0.5 Vpp each |
| vrefp, vrefn, vcm | in | 0.85 V, 0.35 V, 0.6 V; vrefn also feeds the well-bias dividers of the sampler |
| ibias | in | 20 uA sunk by the stage |
| clk | in | 20 MHz, 50 percent, high while tracking |
| voutp, voutn | out | residue, 0.6 V common mode, at most 0.5 V differential |
| dh, dl | out | latched decisions (VIN above +VREF/4, above -VREF/4), valid from the reference select to the next p2 |
| p2, p2e | out | amplify phase and the next stage's sampling edge (p2e falls before p2) |
| vdd, vss | supply | 1.08 to 1.32 V |

## Building and testing

The project needs:
- ngspice (45 here) with the IHP SG13G2 models under $PDK_ROOT/ihp-sg13g2;
- KLayout, and a Python with its klayout module in $PYTHON_EXE, for the kit's PCells;
- Python 3 with NumPy, pytest and gdstk, and Matplotlib for the datasheet plots;
- Icarus Verilog (iverilog, vvp) for the logic bench, and Yosys, OpenROAD and OpenROAD-flow-scripts in $FLOW_HOME (/opt/orfs/flow here) for the flow bench;
- `signoff`, the sign-off command that judges the benches and the drawn core against the specification (`signoff help`). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending.

| Command | What it does |
|---|---|
| `make` | draws the sampler, then runs the whole stage at tt and prints its figures |
| `make test` | the test command: pytest on the measurement code, `make layout`, `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make layout` | draws the sampler into build/layout/sampler.gds and writes doc/sampler_layout.png from it |
| `make sim BENCH=vgs CORNER=ss_cold` | draws the sampler, then runs one bench at one corner |
| `make crossed` | runs the shortest bench of each block at the crossed corners of tools/crossed.toml (outside CI); `python3 tools/crossed_table.py` prints the table |
| `make levels` | writes benches/stage_levels.spice, the stage bench's input levels, from tools/staircase.py |
| `make gmid` | prints gm/ID tables of the sg13_lv devices at a corner (tools/gmid.py) |
| `make model CORNER=tt` | runs the model bench at one corner; its block runs and parameter file stay under build/model |
| `make mdac-gain` | runs the MDAC gain over 20 fixed-seed mismatch samples at tt (tools/mismatch.toml, outside CI) |
| `make logic` | runs the stage-code testbench and the reset test in Icarus |
| `make vectors` | writes tests/cases/logic_vectors.txt from the model (tests/cases/logic_vectors.py) |
| `make flow` | takes rtl/stage_code.sv through the stock OpenROAD flow into build/flow and prints its slack and violations |
| `make datasheet LABEL="..."` | writes the datasheet's table of results and its plots into doc/ from the run folders of the last `make test`; LABEL names that run |

.ci/run installs what the tests use and calls `make test`.

## Layout

layout/sampler.py draws the sampler from cells/sampler.spice and cells/bootstrap.spice, so the drawn core and the schematic cannot drift apart. Each transistor is the kit's PCell, made one at a time by layout/pcells.py through $PYTHON_EXE, with a gate bar and source and drain straps. PMOS devices carry their own well tap, and NMOS devices share a substrate tie every 8 um. Each sampling switch sits with its p-tap in its own p-well over nBuLay, inside an NWell ring tapped to vdd. Magic extracts that well as a net of its own, so LVS checks the switches' body, but it extracts no capacitance between the well and the nBuLay. The halves are mirror images. Transistors sit in one row: each bootstrap as one group, ordered by a seeded search for the shortest inner nets, then the sampling switches and the bottom-plate switches under their plate nets. Nets run on Metal4 tracks in a channel above the row. Tracks are packed by span, so short inner nets share a track, the boosted gate and the boost capacitor's top plate run beside a ground shield, and every phase has an empty track on either side. The capacitors sit above the channel: the boost capacitors, then the MDAC units (Cs, Cf, Cf, Cs, common centroid) in a ring of dummy units tied to ground, then the sub-ADC units. The summing node leaves the MDAC row through one TopMetal1 strap above it, so every Cs and Cf unit sees the same wiring, and ground lines shield the summing and comparator nodes in the channel.

![The drawn sampler](doc/sampler_layout.png)

doc/sampler_layout.png is written by `make layout` (layout/plot.py). The layout passes the kit's KLayout DRC with no error and matches its schematic in LVS, 106 devices and 29 ports (CI run).

## Model

model/ is a Python model of the stage that reads like its equations: charge conservation on the summing node with the OTA's measured open-loop transfer, linear settling from the output reset, offsets for each D, the sampling switch's tracking error, kT/C and amplify-phase noise, capacitor mismatch and comparator offsets, then an ideal 9-bit back end with redundancy correction (model/digital.py). The model bench (model/bench.py) takes every parameter at the corner it runs:

| Parameter | From |
|---|---|
| Cs, Cf, summing-node and tracked capacitance, unit area and count | the extracted sampler's netlist, with the kit's capacitor corner and matching coefficient |
| OTA differential input against output, over the whole swing | DC sweep of the open-loop OTA in its amplify state (ota_step circuit) |
| closed-loop error 20 ns after a 0.5 V step | transient of the OTA with the sampler, mdac, clockgen and next-stage load (ota_step circuit) |
| sampling-switch resistance against VIN | the ron circuit's replica at the settled boosted VGS |
| amplify-phase output noise | .noise of the ota_loop circuit (benches/amplify_phase.spice), integrated from 1 kHz to 10 GHz; an estimate, because ngspice devices make no noise in a transient |
| nominal comparator thresholds | the subadc bisection without mismatch |
| offsets of charge injection and reference kick for each D | three calibration conversions (VIN = 0, +0.3, -0.3 V) of the bench's short stage run |

The agreement compares the model with the eight other conversions of that stage run, on their own VIN and D, with noise and comparator offsets off. The SNDR adds sampled kT/C and amplify-phase noise from a seeded generator, capacitor mismatch at the worst point of the 3-sigma circle of the Cs/Cf ratio and the Cs split, and comparator offsets of +60 and -60 mV. `make mdac-gain` runs the MDAC gain over 20 mismatch samples at tt (outside CI): its sigma was 0.069 percent of the Cs/Cf ratio, against 0.078 percent in the model's term, in an earlier `make mdac-gain`, not run again with the isolated p-wells. doc/design-notes.md gives the SNDR's terms.

## Logic

rtl/stage_code.sv registers dh and dl on clk, gives the stage code D and the flag of the impossible pair (dh without dl, taken as D = 0), and adds the 9-bit back-end word into the 10-bit code one clock later, clipped to 0..1023, with an asynchronous active-low reset. Its testbench (tests/logic/) runs 309 vectors that tests/cases/logic_vectors.py writes from model/digital.py, and the reset test counts outputs that are X or Z at reset and on the first clocks after it. flow/ holds the configuration of the stock OpenROAD flow for ihp-sg13g2 (slow and fast Liberty corners, a 5 percent derate in the SDC), which tools/flow_bench.py runs and reads.

## Planted faults

Each planted fault is a patch in tests/faults/ that signoff applies to a copy of the project.

| Fault | Must fail | Result in the CI run |
|---|---|---|
| nulling_resistor_tenth: the OTA's nulling resistors at a tenth of their length | phase_margin_dm | caught, 46.6 degrees at ff_cold |
| miller_capacitor_doubled: the OTA's Miller capacitors at twice their area | model_agreement | caught, 4.54 mV at ss_hot |
| correction_weight_doubled: the redundancy correction with a stage weight of 512 | logic_bench | caught, 200 failures |
| pulldown_without_guard: the bootstrap's gate pull-down without its vdd-gated NMOS, schematic and layout | sampler oxide_stress | caught, 741.1 mV at ss_hot |

## Benches

Every bench is a plain ngspice deck in benches/. Sources feed the stage through 25 ohm (inputs), 20 ohm (references) and 50 ohm (clock), and the residue drives a half-scale copy of a next-stage input network (benches/next_stage.spice). Measurement code is Python in measure/, with its tests in tests/.

| Bench | Prints | Minutes a run in the CI run (tt, ss_cold, ss_hot, ff_cold) | In all | Budget line |
|---|---|---|---|---|
| subadc | err_high_mv, err_low_mv by bisection, 20 mismatch samples a corner | 0.6, 0.6, 0.6, 0.5 a sample | 43 | 26 |
| stress | excess_mv, forward_mv over every MOS of the run's netlist, over the whole run, on the ramp, in operation and over the full-scale levels, with the worst devices and a count by block | 8.9, 8.9, 8.5, 8.9 | 35 | 18 |
| sampler | sfdr_db of the summing-node differential late in p2, MDAC at D = 0, 32 samples | 6.3, 6.6, 6.2, 6.3 | 25 | 26 |
| stage | code_errors, residue_err_mv, power_mw, phase order, on 40 levels in a scrambled order | 5.4, 5.8, 5.6, 5.4 | 22 | 32 |
| startup | settle_ns against vcm and the designed tail current, from a supply ramp | 3.9, 4.5, 4.1, 4.0 | 17 | 12 |
| model | sndr_db with each of its terms, agreement_mv, the model's and the transistors' largest residue error (command bench, model/bench.py) | 3.4, 3.5, 3.4, 3.4 | 14 | 14 |
| sampler_stress | excess_mv of the drawn sampler alone, extracted (signoff/sampler.toml) | 2.5, 2.4, 2.3, 2.7 | 10 | 10 |
| vgs | dvgs_mv, boost_step_mv, vg_track_err_mv, precharge_err_mv and the phase order, plates loaded by the mdac and subadc cells | 2.9, 3.0, 2.7, 2.9 | 11 | 10 |
| ota_step | step_err_mv, gain_min_db | 1.5, 1.5, 1.4, 1.3 | 6 | 8 with the next three |
| deadline | deadline_forced, select_errors with both inputs of each comparator on one node | 0.4, 0.4, 0.4, 0.5 | 2 | |
| ron | sampling-switch and precharge-gate resistance against node voltage (ss_hot only) | 1.2 | 1 | |
| ota_loop | pm_dm_deg, pm_cm_deg, with the operating point beside the switched levels; writes the loop gain and phase | 0.1, 0.1, 0.1, 0.1 | 1 | |
| flow | setup_slack_ns, hold_slack_ns, violations of rtl/stage_code.sv through the stock OpenROAD flow (command bench, no corner) | 1.4 | 1 | 4 with logic |
| logic | failures, unknown_outputs of the stage-code testbench and reset test in Icarus (command bench, no corner) | under 0.1 | 0 | |
| ron_mdac | flip, reset and reference switch resistance (make sim; no row uses it) | | | |

The benches took 188 bench-minutes in the CI run, alone on the machine, against a budget of 200 for benches and faults together (signoff/pending, ci_time). The planted faults rerun the model bench, sampler_stress with its layout, DRC, LVS and extraction, ota_loop and the logic bench at every corner, which took 25 bench-minutes more, so CI took 213 bench-minutes in all, and the whole .ci/run took 36 minutes on 8 cores. Spread over the 2 cores of a smaller machine, 213 bench-minutes come to about 107 minutes, under the 120-minute limit of CI but with little room, and the subadc, stress and startup lines stay well over their budgets, so the line stays open. The stress bench runs 1250 ns, 100 ns more than before the full-scale levels. Run-to-run spread is large on this machine. A second clean-clone run, of 2fe7863, which changes documents only, gave every figure identical in 245 bench-minutes (216 of benches, 29 of faults; subadc 59, startup 25, model 21) and 42 minutes, about 123 minutes on 2 cores, past the 120-minute limit. Two clean-clone runs of the circuit before the isolated p-wells, identical in every figure, took 228 and 192 bench-minutes. doc/design-notes.md gives each cut with its figures, and those tried and dropped. tools/bench_minutes.py prints these minutes, and each line of the budget beside them, from a run's folders.

## Open items

signoff/pending lists every row that is not met yet and every part that is not built yet, with its reason and best figure. `make test` prints it.
