# amendedsamplestage

amendedsamplestage is the first stage of a 10-bit, 20 MS/s pipelined ADC for a radio receive baseband, in IHP SG13G2 with 1.2 V sg13_lv devices. It has no front sample-and-hold. A constant-resistance bootstrapped switch samples the 1.0 Vpp differential input onto the MDAC and sub-ADC capacitors at once. The stage resolves 1.5 bits (D = -1, 0, +1 at -VREF/4 and +VREF/4, VREF = 0.5 V) and passes the residue 2 VIN - D VREF to the next stage.

The bootstrap is the Abo-Gray switch with the precharge gate of Eo et al., "A 1.8 V 40-MS/sec 10-bit 0.18-um CMOS Pipelined ADC using a Bootstrapped Switch with Constant Resistance", Section II.C and Fig. 4. A transmission gate, fired by the short pulse pre, sets the sampling gate to VIN before p1d connects the boost capacitor, so the charge shared with the gate parasitic no longer depends on VIN. A PMOS gated by the boosted gate refills the boost capacitor while the switch is off, and the gate is pulled down through a vdd-gated NMOS into the capacitor's bottom plate, so in normal operation no device of the bootstrap carries more than the supply. One boosted gate per half drives every sampling switch of that half, MDAC and sub-ADC alike, so their tracking time constants match.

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

The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C) and ff_cold (1.32 V, -20 C). "CI run" is `.ci/run` in a clean clone of commit d12d4be, the last to change a cell, bench, model, logic or the layout script, which runs `signoff run` on signoff/stage.toml and signoff/sampler.toml. The runs of 54efe68, 23fba71 and f88430c gave the same figures but the SNDR, which moved by at most 0.012 dB when the model came to choose its mismatch point on the clean tone. The analog figures are also those of the runs of c2d27b8 and 9a2cb7b, before the model and the logic were added. doc/datasheet.md holds every row at every corner, written from the same run by tools/datasheet_table.py. Every stage bench simulates the sampler extracted from its layout (capacitance only) and every other block from its schematic, so a figure is "extracted" where the sampler carries it and "schematic" where it does not. Rows that miss stand in signoff/pending.

| Row | Limit | Result | Netlist | Run |
|---|---|---|---|---|
| Sampler SFDR, 9.6875 MHz tone, 64 samples | at least 66 dB, every corner | 102.5 (tt), 98.1 (ss_cold), 95.9 (ss_hot), 109.0 dB (ff_cold) | extracted | sampler bench, CI run |
| Sampler SFDR at tt (stretch) | at least 72 dB | 102.5 dB | extracted | sampler bench, CI run |
| Switch VGS variation over the input range | at most 20 mV, every corner | 9.9 (tt), 8.6 (ss_cold), 9.4 (ss_hot), 10.8 mV (ff_cold); the 10 mV stretch misses at ff_cold | extracted | vgs bench, CI run |
| Residue error against 2 VIN - D VREF | at most 1.0 mV, every corner | 0.256 (tt), 0.251 (ss_cold), 0.266 (ss_hot), 0.281 mV (ff_cold) | extracted | stage bench, CI run |
| Conversions missing the ideal code by more than 1 LSB | 0, every corner | 0 of 40 at every corner | extracted | stage bench, CI run |
| Sub-ADC threshold error, 20 mismatch samples | at most 60 mV at 3 sigma, every corner | worst 40.5 mV (+VREF/4) and 36.1 mV (-VREF/4), both at ff_cold | extracted | subadc bench, CI run; the absolute mean plus 3 sigma |
| Differential and common-mode phase margin | at least 55 degrees, every corner | 67.5 to 76.4 and 70.5 to 77.0 degrees | extracted sampler, schematic OTA | ota_loop bench, CI run |
| OTA bias and CMFB start-up | at most 2000 ns, every corner | 200.7 (tt), 351.5 (ss_cold), 251.5 (ss_hot), 150.3 ns (ff_cold) | extracted | startup bench, CI run |
| Power | at most 1.4 mW at tt | 0.73 mW | extracted | stage bench, CI run |
| Oxide stress over the supply | at most 50 mV, every corner | 53.6 (tt), 65.7 (ss_cold), 57.4 (ss_hot), 62.8 mV (ff_cold), open | extracted | stress bench, CI run |
| Junction forward bias | at most 50 mV, every corner | 539.5 (tt), 664.2 (ss_cold), 563.1 (ss_hot), 482.6 mV (ff_cold), open | extracted | stress bench, CI run |
| Oxide stress of the drawn sampler alone | at most 50 mV, every corner | 40.2 (tt), 51.7 (ss_cold), 48.8 (ss_hot), 41.1 mV (ff_cold); ss_cold open | extracted | sampler_stress bench, CI run |
| DRC and LVS of the drawn sampler | 0 errors, match | 0 errors, match | layout | signoff/sampler.toml, CI run |
| SNDR with an ideal 9-bit back end, 9.497 MHz at -0.5 dBFS | at least 56 dB, model, every corner | 56.78 (tt), 56.67 (ss_cold), 56.27 (ss_hot), 56.86 dB (ff_cold) | model, parameters from block runs on the extracted core | model bench, CI run |
| Model against transistors, largest residue difference | at most 0.3 mV, every corner | 0.137 (tt), 0.131 (ss_cold), 0.132 (ss_hot), 0.160 mV (ff_cold) | model against its own short stage run, extracted | model bench, CI run |
| Stage-code logic against the model's vectors | 0 failures | 0 of 309 vectors | RTL in Icarus | logic bench, CI run |
| Outputs unknown after reset | 0 | 0 | RTL in Icarus | logic bench, CI run |
| Setup and hold slack, slow and fast corners, 5 percent derate | not negative | 33.99 ns setup (slow), 0.205 ns hold (fast) | routed logic | flow bench, CI run |
| Routing and antenna violations | 0 | 0 | routed logic | flow bench, CI run |

The project adds rows of its own for the budgets and orderings that these rest on:

| Row | Limit | Result | Netlist | Run |
|---|---|---|---|---|
| Non-overlap of p1 and p2 | at least 0.4 ns | 0.54 ns (ff_cold) to 1.97 ns | schematic clock generator, extracted sampler load | stage bench, CI run |
| p1e falls before p1 | at least 0.1 ns | 0.40 ns (ff_cold) to 1.16 ns | schematic clock generator, extracted sampler load | stage bench, CI run |
| p2e, the next stage's sampling edge, falls before p2 | at least 0.1 ns | 0.38 ns (ff_cold) to 1.01 ns | schematic clock generator, extracted sampler load | stage bench, CI run |
| pre ends before p1d rises | at least 0.1 ns | 0.21 ns (ff_cold) to 0.63 ns | schematic clock generator, extracted sampler load | stage bench, CI run |
| Boosted gate against VIN before p1d | at most 5 mV | 27.8 (tt), 52.0 (ss_cold), 28.2 (ss_hot), 29.5 mV (ff_cold), open | extracted | vgs bench, CI run |
| Sampling-switch resistance at mid-range, ss_hot | at most 40 ohm | 29.2 ohm | extracted | ron bench, CI run |
| Closed-loop error 20 ns after a 0.5 V step | at most 0.2 mV | 0.0205 mV (ss_hot) or less | extracted sampler, schematic OTA | ota_step bench, CI run |
| OTA gain at the ends of the swing, ss_cold | at least 72 dB | 76.4 dB | extracted sampler, schematic OTA | ota_step bench, CI run |
| Comparators forced by the deadline with equal inputs | 2 of 2, every corner | 2 of 2 at every corner | extracted sampler, schematic sub-ADC | deadline bench, CI run |
| Select pairs disagreeing with dh, dl after a forced decision | 0, every corner | 0 at every corner | extracted sampler, schematic sub-ADC | deadline bench, CI run |

At the six crossed corners of tools/crossed.toml, run outside CI, every row that holds at the locked corners holds too, except start-up at ff_hot_low and ff_cold_wcs, where the output common mode settles 5.6 and 5.2 mV above vcm (doc/crossed_corners.md).

## Ports

| Port | Direction | Level |
|---|---|---|
| vinp, vinn | in | 0.6 V common mode, 0.5 Vpp each |
| vrefp, vrefn, vcm | in | 0.85 V, 0.35 V, 0.6 V |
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
| `make` | runs the whole stage at tt and prints its figures |
| `make test` | the test command: pytest on the measurement code, `make layout`, `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make layout` | draws the sampler into build/layout/sampler.gds and writes doc/sampler_layout.png from it |
| `make sim BENCH=vgs CORNER=ss_cold` | runs one bench at one corner |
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

layout/sampler.py draws the sampler from cells/sampler.spice and cells/bootstrap.spice, so the drawn core and the schematic cannot drift apart. Each transistor is the kit's PCell, made one at a time by layout/pcells.py through $PYTHON_EXE, with a gate bar and source and drain straps. PMOS devices carry their own well tap, and NMOS devices share a substrate tie every 8 um. The halves are mirror images. Transistors sit in one row: each bootstrap as one group, ordered by a seeded search for the shortest inner nets, then the sampling switches and the bottom-plate switches under their plate nets. Nets run on Metal4 tracks in a channel above the row. Tracks are packed by span, so short inner nets share a track, the boosted gate and the boost capacitor's top plate run beside a ground shield, and every phase has an empty track on either side. The capacitors sit above the channel: the boost capacitors, then the MDAC units (Cs, Cf, Cf, Cs, common centroid) in a ring of dummy units tied to ground, then the sub-ADC units. The summing node leaves the MDAC row through one TopMetal1 strap above it, so every Cs and Cf unit sees the same wiring, and ground lines shield the summing and comparator nodes in the channel.

![The drawn sampler](doc/sampler_layout.png)

doc/sampler_layout.png is written by `make layout` (layout/plot.py). The layout passes the kit's KLayout DRC with no error and matches its schematic in LVS (CI run).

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

The agreement compares the model with the eight other conversions of that stage run, on their own VIN and D, with noise and comparator offsets off. The SNDR adds sampled kT/C and amplify-phase noise from a seeded generator, capacitor mismatch at the worst point of the 3-sigma circle of the Cs/Cf ratio and the Cs split, and comparator offsets of +60 and -60 mV. `make mdac-gain` runs the MDAC gain over 20 mismatch samples at tt (outside CI): its sigma is 0.069 percent of the Cs/Cf ratio, against 0.078 percent in the model's term. doc/design-notes.md gives the SNDR's terms.

## Logic

rtl/stage_code.sv registers dh and dl on clk, gives the stage code D and the flag of the impossible pair (dh without dl, taken as D = 0), and adds the 9-bit back-end word into the 10-bit code one clock later, clipped to 0..1023, with an asynchronous active-low reset. Its testbench (tests/logic/) runs 309 vectors that tests/cases/logic_vectors.py writes from model/digital.py, and the reset test counts outputs that are X or Z at reset and on the first clocks after it. flow/ holds the configuration of the stock OpenROAD flow for ihp-sg13g2 (slow and fast Liberty corners, a 5 percent derate in the SDC), which tools/flow_bench.py runs and reads.

## Planted faults

Each planted fault is a patch in tests/faults/ that signoff applies to a copy of the project.

| Fault | Must fail | Result in the CI run of d12d4be |
|---|---|---|
| nulling_resistor_tenth: the OTA's nulling resistors at a tenth of their length | phase_margin_dm | caught, 46.9 degrees at ff_cold |
| miller_capacitor_doubled: the OTA's Miller capacitors at twice their area | model_agreement | caught, 9.68 mV at ss_hot |
| correction_weight_doubled: the redundancy correction with a stage weight of 512 | logic_bench | caught, 200 failures |
| pulldown_without_guard: the bootstrap's gate pull-down without its vdd-gated NMOS, schematic and layout | sampler oxide_stress | open, because the row misses at ss_cold without the fault |

## Benches

Every bench is a plain ngspice deck in benches/. Sources feed the stage through 25 ohm (inputs), 20 ohm (references) and 50 ohm (clock), and the residue drives a half-scale copy of a next-stage input network (benches/next_stage.spice). Measurement code is Python in measure/, with its tests in tests/.

| Bench | Prints | Minutes a run in the CI run of d12d4be (tt, ss_cold, ss_hot, ff_cold) | In all |
|---|---|---|---|
| subadc | err_high_mv, err_low_mv by bisection, 20 mismatch samples a corner | 0.9, 0.9, 0.8, 1.0 a sample | 65 |
| stage | code_errors, residue_err_mv, power_mw, phase order, on 40 levels in a scrambled order | 14.2, 15.5, 14.6, 13.6 | 58 |
| sampler | sfdr_db of the summing-node differential late in p2, MDAC at D = 0, 64 samples | 13.6, 13.8, 12.8, 13.2 | 53 |
| stress | excess_mv, forward_mv over every MOS of the run's netlist, with the worst devices and a count by block | 7.2, 6.8, 6.7, 7.2 | 28 |
| startup | settle_ns against vcm and the designed tail current, from a supply ramp | 4.4, 4.7, 4.4, 4.3 | 18 |
| vgs | dvgs_mv, boost_step_mv, vg_track_err_mv, precharge_err_mv and the phase order, plates loaded by the mdac and subadc cells | 4.1, 4.3, 3.9, 4.0 | 16 |
| model | sndr_db with each of its terms, agreement_mv, the model's and the transistors' largest residue error (command bench, model/bench.py) | 4.1, 4.1, 4.0, 3.9 | 16 |
| sampler_stress | excess_mv of the drawn sampler alone, extracted (signoff/sampler.toml) | 2.1, 2.0, 1.9, 2.3 | 8 |
| ota_step | step_err_mv, gain_min_db | 1.2, 1.3, 1.2, 1.1 | 5 |
| deadline | deadline_forced, select_errors with both inputs of each comparator on one node | 0.5, 0.4, 0.4, 0.5 | 2 |
| flow | setup_slack_ns, hold_slack_ns, violations of rtl/stage_code.sv through the stock OpenROAD flow (command bench, no corner) | 1.4 | 1 |
| ron | sampling-switch and precharge-gate resistance against node voltage (ss_hot only) | 1.0 | 1 |
| ota_loop | pm_dm_deg, pm_cm_deg, with the operating point beside the switched levels; writes the loop gain and phase | 0.2, 0.2, 0.2, 0.2 | 1 |
| logic | failures, unknown_outputs of the stage-code testbench and reset test in Icarus (command bench, no corner) | under 0.1 | 0 |
| ron_mdac | flip, reset and reference switch resistance (make sim; no row uses it) | | |

The benches took 273 bench-minutes in the clean-clone run of d12d4be, with nothing else on the machine, against the plan's budget of 200 (signoff/pending), not counting the planted faults' reruns. The whole .ci/run took 47 minutes on 8 cores. The same benches took 285, 229 and 298 bench-minutes in the runs of 54efe68, 23fba71 and f88430c, each alone on the machine, so the minutes move by a quarter from run to run. The ota benches, ota_loop, ota_step and startup, load the OTA with the stage's own sampler, mdac, clockgen and next-stage load. tools/bench_minutes.py prints these minutes from a run's folders.

## Open items

signoff/pending lists every row that is not met yet and every part that is not built yet, with its reason and best figure. `make test` prints it.
