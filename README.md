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

The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C) and ff_cold (1.32 V, -20 C). "CI run" is `.ci/run` in a clean clone of commit c2d27b8, the last to change a cell, bench or the layout script, which runs `signoff run` on signoff/stage.toml and signoff/sampler.toml. Every stage bench simulates the sampler extracted from its layout (capacitance only) and every other block from its schematic, so a figure is "extracted" where the sampler carries it and "schematic" where it does not. Rows that miss stand in signoff/pending.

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
| SNDR with an ideal 9-bit back end | at least 56 dB, model | not built yet | | |
| Model against transistors | at most 0.3 mV | not built yet | | |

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
| `make datasheet LABEL="..."` | writes the datasheet plots into doc/ from the run folders of the last `make test` |

.ci/run installs what the tests use and calls `make test`.

## Layout

layout/sampler.py draws the sampler from cells/sampler.spice and cells/bootstrap.spice, so the drawn core and the schematic cannot drift apart. Each transistor is the kit's PCell, made one at a time by layout/pcells.py through $PYTHON_EXE, with a gate bar and source and drain straps. PMOS devices carry their own well tap, and NMOS devices share a substrate tie every 8 um. The halves are mirror images. Transistors sit in one row: each bootstrap as one group, ordered by a seeded search for the shortest inner nets, then the sampling switches and the bottom-plate switches under their plate nets. Nets run on Metal4 tracks in a channel above the row. Tracks are packed by span, so short inner nets share a track, the boosted gate and the boost capacitor's top plate run beside a ground shield, and every phase has an empty track on either side. The capacitors sit above the channel: the boost capacitors, then the MDAC units (Cs, Cf, Cf, Cs, common centroid) in a ring of dummy units tied to ground, then the sub-ADC units. The summing node leaves the MDAC row through one TopMetal1 strap above it, so every Cs and Cf unit sees the same wiring, and ground lines shield the summing and comparator nodes in the channel.

![The drawn sampler](doc/sampler_layout.png)

doc/sampler_layout.png is written by `make layout` (layout/plot.py). The layout passes the kit's KLayout DRC with no error and matches its schematic in LVS (CI run).

## Benches

Every bench is a plain ngspice deck in benches/. Sources feed the stage through 25 ohm (inputs), 20 ohm (references) and 50 ohm (clock), and the residue drives a half-scale copy of a next-stage input network (benches/next_stage.spice). Measurement code is Python in measure/, with its tests in tests/.

| Bench | Prints | Minutes a run in the CI run of 9a2cb7b (tt, ss_cold, ss_hot, ff_cold) | In all |
|---|---|---|---|
| sampler | sfdr_db of the summing-node differential late in p2, MDAC at D = 0, 64 samples | 15.7, 15.8, 15.2, 15.4 | 62 |
| subadc | err_high_mv, err_low_mv by bisection, 20 mismatch samples a corner | 0.9, 0.7, 0.7, 1.0 a sample | 58 |
| stage | code_errors, residue_err_mv, power_mw, phase order, on 40 levels in a scrambled order | 12.5, 14.0, 13.2, 11.9 | 52 |
| stress | excess_mv, forward_mv over every MOS of the run's netlist, with the worst devices and a count by block | 8.3, 8.2, 8.0, 8.3 | 33 |
| vgs | dvgs_mv, boost_step_mv, vg_track_err_mv, precharge_err_mv and the phase order, plates loaded by the mdac and subadc cells | 4.7, 4.9, 4.5, 4.7 | 19 |
| startup | settle_ns against vcm and the designed tail current, from a supply ramp | 3.9, 4.2, 4.0, 3.8 | 16 |
| sampler_stress | excess_mv of the drawn sampler alone, extracted (signoff/sampler.toml) | 3.4, 3.1, 3.1, 3.6 | 13 |
| ota_step | step_err_mv, gain_min_db | 1.1, 1.2, 1.2, 1.0 | 5 |
| deadline | deadline_forced, select_errors with both inputs of each comparator on one node | 0.4, 0.4, 0.4, 0.5 | 2 |
| ron | sampling-switch and precharge-gate resistance against node voltage (ss_hot only) | 1.1 | 1 |
| ota_loop | pm_dm_deg, pm_cm_deg, with the operating point beside the switched levels | 0.2, 0.2, 0.2, 0.2 | 1 |
| ron_mdac | flip, reset and reference switch resistance (make sim; no row uses it) | | |

The benches took 260 bench-minutes in the clean-clone run of 9a2cb7b, with nothing else on the machine, against the plan's budget of 200 (signoff/pending), not counting the planted faults' reruns. The whole .ci/run took 40 minutes on 8 cores. The same benches took 337 bench-minutes in the run of a12b4af and 360 in that of c2d27b8, with other work sharing the machine, so the minutes move with the load. The ota benches, ota_loop, ota_step and startup, load the OTA with the stage's own sampler, mdac, clockgen and next-stage load. tools/bench_minutes.py prints these minutes from a run's folders.

## Open items

signoff/pending lists every row that is not met yet and every part that is not built yet, with its reason and best figure. `make test` prints it.
