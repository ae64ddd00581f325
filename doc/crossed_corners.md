# Crossed corners

The locked corners put process, supply and temperature together in four fixed ways. We also run the shortest bench of each block, outside CI, at the crossings that the specification's ranges allow: slow and cold at high supply, fast and hot at low supply, passives of the opposite extreme to the transistors, and the two mixed processes. The corners are in tools/crossed.toml, and `make crossed` runs the benches into build/crossed/.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_high | ss | 1.32 V | -20 C | wcs |
| ff_hot_low | ff | 1.08 V | 85 C | bcs |
| ss_hot_bcs | ss | 1.08 V | 85 C | bcs |
| ff_cold_wcs | ff | 1.32 V | -20 C | wcs |
| sf_cold | sf | 1.08 V | -20 C | typical |
| fs_hot | fs | 1.08 V | 85 C | typical |

## Results

The table is printed by `python3 tools/crossed_table.py` from `make crossed JOBS=6` on commit ac3347c, with the extracted sampler, run alone on the machine after its clean-clone CI run. The vgs bench repeats the stage bench's phase-order figures, so it stands for the clock generator here as well as for the bootstrap. The deadline bench stands for the sub-ADC, ota_loop and startup for the OTA, and ron and ron_mdac for the switches. `make crossed` reports vgs as failed to run because signoff exits non-zero when a row misses there. It ran at all six corners.

| Bench | Row | Limit | ss_cold_high | ff_hot_low | ss_hot_bcs | ff_cold_wcs | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| deadline | deadline_forced | min 2  | 2 | 2 | 2 | 2 | 2 | 2 |
| deadline | select_agreement | max 0  | 0 | 0 | 0 | 0 | 0 | 0 |
| ota_loop | phase_margin_cm | min 55 deg | 78.69 | 68.17 | 67.92 | 78.72 | 73.79 | 71.38 |
| ota_loop | phase_margin_dm | min 55 deg | 75.46 | 66.84 | 67.25 | 74.47 | 72.9 | 70.21 |
| ron | switch_resistance | max 40 ohm | 15.92 | 24.66 | 30.91 | 14.48 | 26.4 | 25.1 |
| startup | startup | max 2000 ns | 200.7 | 150.6 | 301.3 | 150.4 | 301 | 201 |
| vgs | nonoverlap | min 0.4 ns | 1.177 | 0.8859 | 1.625 | 0.7247 | 1.319 | 1.404 |
| vgs | p1e_lead | min 0.1 ns | 0.5703 | 0.5074 | 0.8725 | 0.3715 | 0.6604 | 0.7585 |
| vgs | p2e_lead | min 0.1 ns | 0.6004 | 0.5469 | 0.8911 | 0.4054 | 0.7019 | 0.7781 |
| vgs | precharge | max 5 mV | 9.242 (missed) | 22.54 (missed) | 26.88 (missed) | 6.302 (missed) | 15.13 (missed) | 23.36 (missed) |
| vgs | precharge_gap | min 0.1 ns | 0.3486 | 0.3575 | 0.5998 | 0.2353 | 0.5644 | 0.3771 |
| vgs | vgs_variation | max 20 mV | 6.396 | 12.9 | 11.17 | 8.472 | 10.84 | 9.287 |
| vgs | vgs_variation_tight | max 10 mV | 6.396 | 12.9 (stretch, missed) | 11.17 (stretch, missed) | 8.472 | 10.84 (stretch, missed) | 9.287 |

- ron_mdac ran at all six corners; no row holds its figures.
- startup holds at every crossed corner. The output common mode settles between 2.40 mV below vcm (ss_hot_bcs) and 3.63 mV above it (ff_cold_wcs), and the tail within 1.7 percent of 80 uA. In the run of 0a446f8 it settled 5.61 (ff_hot_low) and 5.15 mV (ff_cold_wcs) above vcm and missed there. Since then xmb1 and xmb2 went to half of xma, which moved the common mode about 3 mV down at every corner. The charge that the CMFB switches leave on cmfb and the refresh plates is still the likely cause of the spread, and it is not removed.
- precharge misses at every crossed corner, as it does at the locked corners (signoff/pending).
- The 10 mV stretch of the VGS variation misses at ff_hot_low, ss_hot_bcs and sf_cold. The 20 mV row holds everywhere.

Every other row holds at every crossed corner.
