# amendedsamplestage

amendedsamplestage is the first stage of a 10-bit, 20 MS/s pipelined ADC for a radio receive baseband, in IHP SG13G2 with 1.2 V sg13_lv devices. It has no front sample-and-hold. A constant-resistance bootstrapped switch samples the 1.0 Vpp differential input onto the MDAC and sub-ADC capacitors at once. The stage resolves 1.5 bits (D = -1, 0, +1 at -VREF/4 and +VREF/4, VREF = 0.5 V) and passes the residue 2 VIN - D VREF to the next stage.

The bootstrap precharges the sampling gate to VIN through a transmission gate, fired by a short pulse, before the boost capacitor connects (Eo et al., "A 1.8 V 40-MS/sec 10-bit 0.18-um CMOS Pipelined ADC using a Bootstrapped Switch with Constant Resistance", Section II.C). The charge shared with the gate parasitic then no longer depends on VIN. One boosted gate per half drives every sampling switch of that half, MDAC and sub-ADC alike, so their tracking time constants match.

```
            clk
             |
        [clockgen] -- p1 p1e pre p1d p2 p2e pc (and complements)
             |
 vinp/vinn --+--[sampler: bootstrap x2, one boosted gate a half driving a switch
             |   per plate group; Cs, Cf and sub-ADC units; bottom-plate switches]
             |        | MDAC plates                    | sub-ADC plates
             |     [mdac: reference, flip and           [subadc: threshold switches,
             |      output reset switches]               2 StrongARM, latches, decode]
             |        | summing nodes                   | dh dl, selects -> mdac
             |     [ota: two-stage Miller, SC CMFB]
             |        |
             +--> voutp/voutn --> next stage, sampled on the fall of p2e
```

Each block is a hand-written SPICE subcircuit in cells/, and cells/stage.spice connects them. docs/blocks.md gives every block's ports and the phase order.

## Results

All figures are from schematic simulation with the kit's models and estimated wire loads, at the corners tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C) and ff_cold (1.32 V, -20 C). None is from an extracted layout yet. "Full run" is `signoff run signoff/stage.toml` on the committed benches, as .ci/run ran it in a clean clone (SIGNOFF OPEN, every miss on the list of open items). "Sim" is `signoff sim signoff/stage.toml BENCH --corner C` on the same benches; the stage bench's figures are from sims at all four corners after the last change to its next-stage load.

| Row | Limit | Result | Run |
|---|---|---|---|
| Sampler SFDR, 9.53 MHz tone | at least 66 dB, every corner | 97.3 dB worst (tt), up to 106.7 dB | sampler bench, full run |
| Sampler SFDR at tt (stretch) | at least 72 dB | 97.3 dB | sampler bench, full run |
| Switch VGS variation over the input range | at most 20 mV (stretch 10 mV), every corner | 10.9 (tt), 16.9 (ss_cold), 27.6 (ss_hot, open), 4.6 mV (ff_cold) | vgs bench, full run |
| Residue error against 2 VIN - D VREF | at most 1.0 mV, every corner | 0.29 (tt), 0.31 (ss_cold), 0.28 (ss_hot), 0.24 mV (ff_cold) | stage bench, sim |
| Staircase conversions missing the ideal code by more than 1 LSB | 0, every corner | 0 of 48 at every corner | stage bench, sim |
| Sub-ADC threshold error, 20 mismatch samples | at most 60 mV at 3 sigma, every corner | 22.0 and 26.6 mV (tt), 14.3 and 18.0 (ss_cold), 13.2 and 22.0 (ss_hot), 23.8 and 30.5 mV (ff_cold, 19 samples; one run stops, open) | subadc bench, full run; the absolute mean plus 3 sigma, from the run logs |
| Differential and common-mode phase margin | at least 55 degrees, every corner | 70.8 to 76.1 and 71.7 to 77.9 degrees | ota_loop bench, full run |
| OTA bias and CMFB start-up | at most 2000 ns, every corner | 48 to 148 ns | startup bench, full run |
| Power | at most 1.4 mW at tt | 0.69 mW (0.83 mW at ff_cold) | stage bench, sim |
| Oxide stress over the supply | at most 50 mV, every corner | 316 to 418 mV (open) | stress bench, full run |
| Junction forward bias | at most 50 mV, every corner | 319 to 418 mV (open) | stress bench, full run |
| SNDR with an ideal 9-bit back end | at least 56 dB, model | not built yet | |
| Model against transistors | at most 0.3 mV | not built yet | |

The project adds rows of its own for the budgets and orderings that these rest on:

| Row | Limit | Result | Run |
|---|---|---|---|
| Non-overlap of p1 and p2 | at least 0.4 ns | 0.64 ns (ff_cold) to 1.42 ns | stage bench, sim |
| p1e falls before p1 | at least 0.1 ns | 0.21 ns (ff_cold) to 0.48 ns | stage bench, sim |
| p2e, the next stage's sampling edge, falls before p2 | at least 0.1 ns | 0.26 ns (ff_cold) to 0.52 ns | stage bench, sim |
| pre ends before p1d rises | at least 0.1 ns | 0.23 ns (ff_cold) to 0.53 ns | stage bench, sim |
| Closed-loop error 20 ns after a 0.5 V step | at most 0.2 mV | 0.064 mV worst (ss_hot) | ota_step bench, sim |
| OTA gain at the ends of the swing, ss_cold | at least 72 dB | 76.9 dB | ota_step bench, sim |
| Sampling-switch resistance at mid-range, ss_hot | at most 40 ohm | 44.5 ohm (open) | ron bench, sim |

The OTA is a folded-cascode first stage with a PMOS input pair, a PMOS common-source second stage and Miller compensation with a nulling resistor (cells/ota.spice). It draws 537 uA at tt with its bias (ota_loop bench, sim).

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
- Python 3 with NumPy and pytest;
- `signoff`, the sign-off command that judges the benches against the specification (`signoff help`). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending.

| Command | What it does |
|---|---|
| `make` | runs the whole stage at tt and prints its figures |
| `make sim BENCH=vgs CORNER=ss_cold` | runs one bench at one corner |
| `make test` | the test command: pytest on the measurement code, then `signoff run signoff/stage.toml`, then prints signoff/pending |
| `make levels` | writes benches/stage_levels.spice, the stage bench's input staircase, from tools/staircase.py |
| `make gmid` | prints gm/ID tables of the sg13_lv devices at a corner (tools/gmid.py) |

.ci/run installs what the tests use and calls `make test`.

## Benches

Every bench is a plain ngspice deck in benches/. Sources feed the stage through 25 ohm (inputs), 20 ohm (references) and 50 ohm (clock), and the residue drives a half-scale copy of a next-stage input network (benches/next_stage.spice). Measurement code is Python in measure/, with its tests in tests/.

| Bench | Prints | Minutes a run in the full run (tt, ss_cold, ss_hot, ff_cold) |
|---|---|---|
| stage | code_errors, residue_err_mv, power_mw, phase order | 14.8, 14.5, 14.3, 15.1 |
| sampler | sfdr_db of the summing-node differential late in p2, MDAC at D = 0 | 20.2, 19.5, 19.1, 20.8 |
| vgs | dvgs_mv, vg_track_err_mv, precharge_err_mv | 3.8, 3.8, 3.7, 4.3 |
| stress | excess_mv, forward_mv over every MOS of the run's netlist | 6.6, 6.0, 6.1, 6.7 |
| subadc | err_high_mv, err_low_mv by bisection, 20 mismatch samples a corner | 1.4 to 2.0 a sample, 118 in all |
| ota_loop | pm_dm_deg, pm_cm_deg, with the operating point beside the switched levels | 0.1 each |
| startup | settle_ns from a 1 us supply ramp | 3.2 to 3.7 |
| ota_step | step_err_mv, gain_min_db | 0.4 to 0.5 |
| ron | sampling-switch and precharge-gate resistance against node voltage (row at ss_hot only) | 1.7 |
| ron_mdac | flip, reset and reference switch resistance (run with make sim, since no row uses it) | under 0.1 |

The full run took 41 minutes on 8 cores and about 316 bench-minutes in all, over the plan's budget of 200 CPU-minutes (signoff/pending). tools/bench_minutes.py prints these minutes from a run's folders.

## Open items

signoff/pending lists every row that is not met yet and every part that is not built yet, with its reason and best figure. `make test` prints it.
