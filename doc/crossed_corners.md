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

The table is printed by `python3 tools/crossed_table.py` from `make crossed` on commit c2d27b8, with the extracted sampler, while the machine was also running the full sign-off. The vgs bench repeats the stage bench's phase-order figures, so it stands for the clock generator here as well as for the bootstrap. The deadline bench stands for the sub-ADC, ota_loop and startup for the OTA, and ron and ron_mdac for the switches.

| Bench | Row | Limit | ss_cold_high | ff_hot_low | ss_hot_bcs | ff_cold_wcs | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| deadline | deadline_forced | min 2  | 2 | 2 | 2 | 2 | 2 | 2 |
| deadline | select_agreement | max 0  | 0 | 0 | 0 | 0 | 0 | 0 |
| ota_loop | phase_margin_cm | min 55 deg | 78.92 | 68.43 | 68.19 | 78.94 | 74.07 | 71.63 |
| ota_loop | phase_margin_dm | min 55 deg | 75.98 | 67.24 | 67.63 | 74.99 | 73.36 | 70.61 |
| ron | switch_resistance | max 40 ohm | 15.99 | 24.76 | 31.11 | 14.53 | 26.58 | 25.19 |
| startup | startup | max 2000 ns | 200.7 | 2200 (missed) | 251.3 | 2200 (missed) | 251 | 151 |
| vgs | nonoverlap | min 0.4 ns | 1.093 | 0.8078 | 1.486 | 0.6718 | 1.218 | 1.287 |
| vgs | p1e_lead | min 0.1 ns | 0.6545 | 0.5876 | 1.014 | 0.4269 | 0.7653 | 0.8822 |
| vgs | p2e_lead | min 0.1 ns | 0.6009 | 0.5485 | 0.8957 | 0.4058 | 0.6997 | 0.7744 |
| vgs | precharge | max 5 mV | 22.81 (missed) | 36.73 (missed) | 42.98 (missed) | 18.73 (missed) | 26.49 (missed) | 36.81 (missed) |
| vgs | precharge_gap | min 0.1 ns | 0.3176 | 0.3245 | 0.5499 | 0.2147 | 0.5183 | 0.3733 |
| vgs | vgs_variation | max 20 mV | 6.663 | 13 | 11.14 | 8.85 | 11.4 | 9.055 |
| vgs | vgs_variation_tight | max 10 mV | 6.663 | 13 (stretch, missed) | 11.14 (stretch, missed) | 8.85 | 11.4 (stretch, missed) | 9.055 |

- ron_mdac ran at all six corners; no row holds its figures.
- startup misses at ff_hot_low and ff_cold_wcs. The tail settles within 1.7 percent of 80 uA, but the output common mode settles 5.61 and 5.15 mV above vcm against the 5 mV window, so settle_ns reads the run's length (2200 ns). At the four locked corners the same bench gives 2.5 mV or less. At ff_cold the offset moved from 2.47 to 4.73 mV when the capacitors from the CMFB refresh plates to ground went from 20 to 40 fF (startup bench), so the charge that the CMFB switches leave on those plates is the likely cause. It was not traced further at the crossed corners, and it is listed in signoff/pending (crossed_corners), not mended.
- precharge misses at every crossed corner, as it does at the locked corners (signoff/pending).
- The 10 mV stretch of the VGS variation misses at ff_hot_low, ss_hot_bcs and sf_cold. The 20 mV row holds everywhere.

Every other row holds at every crossed corner.
