# amendedsamplestage datasheet

amendedsamplestage is the first stage of a 10-bit, 20 MS/s pipelined ADC in IHP SG13G2, built on 1.2 V sg13_lv devices. It has no front sample-and-hold. The 1.0 Vpp differential input is sampled through a constant-resistance bootstrapped switch directly onto the MDAC and sub-ADC capacitors, and the stage resolves 1.5 bits (D = -1, 0, +1, with thresholds at -VREF/4 and +VREF/4 and VREF = 0.5 V). The residue 2 VIN - D VREF is amplified by a two-stage Miller OTA and held by the next stage on the fall of p2e.

The bootstrap is the Abo-Gray switch with the precharge transmission gate of Eo et al., "A 1.8 V 40-MS/sec 10-bit 0.18-um CMOS Pipelined ADC using a Bootstrapped Switch with Constant Resistance", Section II.C. The short pulse pre sets the sampling gate to VIN before p1d connects the boost capacitor, so the charge shared with the gate parasitic does not depend on VIN. One boosted gate per half drives every sampling switch of that half, MDAC and sub-ADC alike, so their tracking time constants match. The sampling switches sit in isolated p-wells that an NMOS divider on vrefn holds about 40 mV above vss, so the gate's rise from VIN stays within the supply plus 50 mV of the body.

The stage contains five blocks:
- the differential bootstrapped sampler with its Cs, Cf and sub-ADC capacitors (drawn, and simulated extracted);
- a clock generator of inverter chains that makes the non-overlapping phases and the precharge pulse;
- a two-stage fully differential Miller OTA with a folded-cascode first stage and switched-capacitor common-mode feedback;
- a sub-ADC of two StrongARM comparators with a decision deadline;
- the MDAC's reference, flip and output-reset switches.

The stage-code logic (rtl/stage_code.sv) registers dh and dl, and adds a 9-bit back-end word into the 10-bit output code. It is taken through the kit's stock OpenROAD flow. A Python model (model/) takes its parameters from block runs at each corner and gives the SNDR with an ideal 9-bit back end.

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

The stage-code logic has these ports:

| Port | Direction | Meaning |
|---|---|---|
| clk, rst_n | in | conversion clock, asynchronous active-low reset |
| dh, dl | in | decisions of the stage, registered on the rising edge of clk |
| back_word[8:0] | in | back-end word of the residue of the decision registered one clock earlier |
| stage[1:0] | out | D in two's complement (11, 00, 01) |
| impossible | out | dh without dl, which counts as D = 0 |
| code[9:0] | out | back_word + 256 (D + 1), clipped to 0 to 1023, one clock after its decision |

## Phases

| Phase | High while | Order |
|---|---|---|
| p1 | tracking; bootstrap enabled, output reset | rises at least 0.4 ns after p2 falls |
| p1e | bottom-plate switches closed | falls first, the sampling instant, at least 0.1 ns before p1 |
| pre | the gate is precharged to VIN | rises with p1, about 1 ns at tt, ends at least 0.1 ns before p1d rises |
| p1d | the boost capacitor drives the gate | falls with p1 |
| p2 | amplifying; flip and threshold switches closed | rises at least 0.4 ns after p1 falls |
| p2e | the next stage tracks | falls at least 0.1 ns before p2 |
| pc | comparators evaluate | about 2 ns into p2 at tt, low in p1 |

## Results

The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C) and ff_cold (1.32 V, -20 C). Every stage bench simulates the sampler extracted from its layout (capacitance only) with the other blocks as schematics. The model's figures come from the model bench, whose block runs use the same netlists. The threshold rows give the lower and upper 3-sigma bounds of 20 fixed-seed mismatch samples. A row without a figure at a corner is held at one corner only. The logic and flow benches run once, with no corner, and their figures stand under tt, where signoff files them. The flow times its own slow and fast Liberty corners, and its setup slack is the slow corner's and its hold slack the fast corner's.

<!-- results: written by tools/datasheet_table.py, do not edit by hand -->
| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Worst | From | Status |
|---|---|---|---|---|---|---|---|---|
| Sampled-and-held SFDR, coherent tone near 9.5 MHz, 20 MS/s | at least 66 dB | 107.3 | 90.86 | 91.95 | 102.8 | 90.86 (ss_cold) | extracted core, other blocks schematic | met |
| Sampled-and-held SFDR at the typical corner (stretch) | at least 72 dB | 107.3 |  |  |  | 107.3 (tt) | extracted core, other blocks schematic | met (stretch) |
| Sampling-switch VGS variation over the input range | at most 20 mV | 9.826 | 8.32 | 9.256 | 10.88 | 10.88 (ff_cold) | extracted core, other blocks schematic | met |
| Sampling-switch VGS variation (stretch) | at most 10 mV | 9.826 | 8.32 | 9.256 | 10.88 | 10.88 (ff_cold) | extracted core, other blocks schematic | missed (stretch) |
| Largest \|VGS\|, \|VGD\|, \|VDS\| (and \|VGB\| outside inversion) above the supply, any device, any instant | at most 50 mV | 40.62 | 49.16 | 39.28 | 49.44 | 49.44 (ff_cold) | extracted core, other blocks schematic | met |
| Largest forward bias of any junction, any device, any instant | at most 50 mV | 539.9 | 663.9 | 560.4 | 479.2 | 663.9 (ss_cold) | extracted core, other blocks schematic | missed |
| Staircase points whose stage code and ideally quantised residue miss the ideal 10-bit code by more than 1 LSB, typical corner | at most 0 | 0 |  |  |  | 0 (tt) | extracted core, other blocks schematic | met |
| Staircase points whose stage code and ideally quantised residue miss the ideal 10-bit code by more than 1 LSB | at most 0 | 0 | 0 | 0 | 0 | 0 (tt) | extracted core, other blocks schematic | met |
| Residue error against 2VIN - D VREF at the end of amplify, full input range, differential | at most 1 mV | 0.294 | 0.258 | 0.24 | 0.311 | 0.311 (ff_cold) | extracted core, other blocks schematic | met |
| Power at 20 MS/s | at most 1.4 mW | 0.7348 |  |  |  | 0.7348 (tt) | extracted core, other blocks schematic | met |
| Sub-ADC threshold error at +VREF/4, 3 sigma of fixed-seed mismatch samples | at least -60, at most 60 mV | -30.26 / 27.66 | -24.56 / 23.16 | -27.41 / 25.41 | -34.92 / 33.12 | -34.92 (ff_cold) | extracted core, other blocks schematic | met |
| Sub-ADC threshold error at -VREF/4, 3 sigma of fixed-seed mismatch samples | at least -60, at most 60 mV | -25.7 / 29.7 | -24.55 / 25.95 | -24.6 / 26.6 | -27.45 / 32.25 | 32.25 (ff_cold) | extracted core, other blocks schematic | met |
| Differential-loop phase margin at the amplify-phase feedback factor with the stage load | at least 55 deg | 70.88 | 75.99 | 74.47 | 67 | 67 (ff_cold) | extracted core, other blocks schematic | met |
| Common-mode-loop phase margin at the amplify-phase feedback factor with the stage load | at least 55 deg | 72.95 | 76.69 | 74.58 | 70.27 | 70.27 (ff_cold) | extracted core, other blocks schematic | met |
| OTA bias and output common mode settled after power-up from 0 V | at most 2000 ns | 200.7 | 401.5 | 251.5 | 150.3 | 401.5 (ss_cold) | extracted core, other blocks schematic | met |
| SNDR of the stage with an ideal 9-bit back end, model, tone near Nyquist | at least 56 dB | 56.85 | 56.74 | 56.39 | 57.05 | 56.39 (ss_hot) | model, parameters from block runs on the extracted core | met |
| Model against transistors on maximum residue error, same corner | at most 0.3 mV | 0.02287 | 0.04424 | 0.01858 | 0.02069 | 0.04424 (ss_cold) | model, parameters from block runs on the extracted core | met |
| Self-checking logic bench against the reference model | at most 0 | 0 |  |  |  | 0 | RTL in Icarus | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  |  |  | 0 | RTL in Icarus | met |
| Worst setup slack of the routed logic, slow and fast corners, 5% derate | at least 0 ns | 33.99 |  |  |  | 33.99 | routed logic | met |
| Worst hold slack of the routed logic, slow and fast corners, 5% derate | at least 0 ns | 0.2053 |  |  |  | 0.2053 | routed logic | met |
| Routing and DRC violations of the routed logic | at most 0 | 0 |  |  |  | 0 | routed logic | met |
| Gap between p1 and p2, both edges, at half supply | at least 0.4 ns | 1.072 | 2.114 | 1.998 | 0.574 | 0.574 (ff_cold) | extracted core, other blocks schematic | met |
| Bottom-plate phase p1e falls before p1 | at least 0.1 ns | 0.5482 | 0.97 | 0.9374 | 0.3445 | 0.3445 (ff_cold) | extracted core, other blocks schematic | met |
| Next stage's sampling edge p2e falls before p2, so the residue is held before the flip switches open | at least 0.1 ns | 0.6122 | 1.018 | 0.9917 | 0.3849 | 0.3849 (ff_cold) | extracted core, other blocks schematic | met |
| Precharge pulse ends before p1d connects the boost capacitor | at least 0.1 ns | 0.3231 | 0.6334 | 0.5834 | 0.2274 | 0.2274 (ff_cold) | extracted core, other blocks schematic | met |
| Comparators decided by the deadline in one conversion, both inputs of each on one node | at least 2 | 2 | 2 | 2 | 2 | 2 (tt) | extracted core, other blocks schematic | met |
| Conversions in which a select pair after a forced decision has not exactly one select high, or disagrees with dh or dl | at most 0 | 0 | 0 | 0 | 0 | 0 (tt) | extracted core, other blocks schematic | met |
| Closed-loop error 20 ns after a 0.5 V differential output step, MDAC and next-stage load | at most 0.2 mV | 0.0092 | 0.0131 | 0.0203 | 0.0057 | 0.0203 (ss_hot) | extracted core, other blocks schematic | met |
| Lowest OTA DC gain at the ends of the output swing | at least 72 dB |  | 76.43 |  |  | 76.43 (ss_cold) | extracted core, other blocks schematic | met |
| Sampling-switch resistance at mid-range, so the tracking time constant stays below 40 ps | at most 40 ohm |  |  | 28.76 |  | 28.76 (ss_hot) | extracted core, other blocks schematic | met |
| Boosted gate against VIN before p1d, every level | at most 5 mV | 15.17 | 40.56 | 17.34 | 15.77 | 40.56 (ss_cold) | extracted core, other blocks schematic | missed |
| Largest \|VGS\|, \|VGD\|, \|VDS\| (and \|VGB\| outside inversion) above the supply, any device, from the first conversion after the ramp | at most 50 mV | 40.62 | 49.16 | 39.28 | 49.44 | 49.44 (ff_cold) | extracted core, other blocks schematic | met |
| Largest forward bias of any junction, any device, from the first conversion after the ramp | at most 50 mV | 220.8 | 172.8 | 178.8 | 267.9 | 267.9 (ff_cold) | extracted core, other blocks schematic | missed |
| Largest \|VGS\|, \|VGD\|, \|VDS\| (and \|VGB\| outside inversion) above the supply, any device, over four full-scale levels (an input at 0.85 V on either half) | at most 50 mV | 40.53 | 49.05 | 39.11 | 49.44 | 49.44 (ff_cold) | extracted core, other blocks schematic | met |
| Largest \|VGS\|, \|VGD\|, \|VDS\| (and \|VGB\| outside inversion) above the supply, any device of the drawn sampler, any instant, boosted nodes included | at most 50 mV | 40.66 | 42.62 | 39.4 | 41.08 | 42.62 (ss_cold) | extracted sampler alone | met |
| DRC of the drawn sampler | 0 errors | no violation | | | | | layout | met |
| LVS of the drawn sampler | match | 106 devices and 29 ports match | | | | | layout | met |

Every figure is from the clean-clone CI run of 0762bfe (.ci/run, signoff run of both configurations).
<!-- end of results -->

The oxide rows are judged with the supply, references and bias ramping together over 600 ns with the clock running (stress bench). A 100 ns ramp fails them at the flip switches. Gate to body counts until the gate is more than 0.3 V past the nearer channel end. The stress bench converts four full-scale levels after the ramp, with each input at 0.85 V in turn, and then a 9.53 MHz tone of 0.55 V differential peak, 10 percent past full scale.

Rows that miss stand open in signoff/pending with their reasons. In short:
- The precharge error is 15 to 41 mV against 5 mV, because the NMOS pair of the precharge gate does not bring the wired gate to VIN between 0.35 and 0.55 V within pre. It is the largest part of the VGS variation, which still meets its 20 mV row.
- Junctions are forward-biased by up to 664 mV during the supply ramp, because the charger PMOS's n-well on node p lags vdd and the OTA latches while the supply ramps. In every conversion after the ramp the same well is 173 to 268 mV forward after each end of p1.

The stress bench prints its figures on the ramp (before 650 ns), in operation and over the four full-scale levels apart. The project's rows on operation are 40.6 (tt), 49.2 (ss_cold), 39.3 (ss_hot) and 49.4 mV (ff_cold) for the oxide and 220.8, 172.8, 178.8 and 267.9 mV for the junctions, and over the full-scale levels the oxide is 40.5, 49.1, 39.1 and 49.4 mV. On the ramp alone they are 38.5, 48.6, 38.9 and 47.5 mV, and 539.9, 663.9, 560.4 and 479.2 mV. In operation the sampling switches stay 24.5 mV (ss_hot) or more inside the limit gate to body, and their junctions are at most 10.5 mV forward (ff_cold), where the Cf plates dip to about vss between p2 and p1 with the tone. Their isolated p-wells sit at 39 to 44 mV on average in operation (stress bench, same run).

## Model

The model reads the extracted Cs, Cf and summing-node capacitance from the sampler's netlist, with the kit's capacitor corner and matching coefficient. It takes the OTA's open-loop transfer and its closed-loop step, the switch resistance against VIN, the amplify-phase noise from .noise and the nominal thresholds from block runs at the same corner. Three calibration conversions of its own short stage run (VIN = 0, +0.3 and -0.3 V) give the offset of charge injection and reference kick for each D. The agreement is taken on the eight other conversions of that run.

The SNDR is that of a 9.497 MHz tone at -0.5 dBFS over 4096 samples with an ideal 9-bit back end, and includes:
- sampled kT/C noise, and the amplify-phase noise from .noise, drawn from a seeded generator. The second is an estimate, because ngspice devices are silent in a transient run.
- capacitor mismatch at 3 sigma, taken at the worst point of the 3-sigma circle of the Cs/Cf ratio and the split of the two Cs units, as the differential residue sees them;
- comparator offsets of +60 mV and -60 mV;
- the switch's tracking error from its resistance against VIN.

Each term on its own, added to the nominal stage (model bench, CI run of 0762bfe):

| SNDR, dB | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| ideal 10-bit quantiser | 61.49 | 61.49 | 61.49 | 61.49 |
| nominal stage | 61.46 | 61.44 | 61.45 | 61.43 |
| with kT/C noise | 60.57 | 60.73 | 60.52 | 60.60 |
| with amplify-phase noise (estimate) | 57.63 | 57.47 | 57.38 | 57.77 |
| with capacitor mismatch | 60.10 | 60.09 | 59.90 | 60.01 |
| with comparator offsets | 61.45 | 61.44 | 61.45 | 61.43 |
| with the switch | 61.45 | 61.37 | 61.36 | 61.43 |
| all terms (sndr row) | 56.85 | 56.74 | 56.39 | 57.05 |
| all but noise | 60.36 | 60.41 | 60.21 | 60.31 |

The amplify-phase noise is 322 to 357 uV referred to the input, and kT/C 112 to 134 uV. The mismatch point moves Cs/Cf by 0.23 percent (model bench, CI run of 0762bfe).

## Plots

The plots are written by tools/datasheet_plots.py from the run folders of the run named in each title.

![Held-sample spectrum at the worst corner](plot_spectrum.png)

![Residue against VIN](plot_residue.png)

![VGS against VIN](plot_vgs.png)

![Loop gain and phase](plot_loop.png)

![The drawn sampler](sampler_layout.png)
