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

The table is printed by `python3 tools/crossed_table.py` from `make crossed JOBS=6` on commit 0a446f8, with the extracted sampler, run alone on the machine after its clean-clone CI run. The vgs bench repeats the stage bench's phase-order figures, so it stands for the clock generator here as well as for the bootstrap. The deadline bench stands for the sub-ADC, ota_loop and startup for the OTA, and ron and ron_mdac for the switches. `make crossed` reports vgs and startup as failed to run because signoff exits non-zero when a row misses there; both ran at all six corners.

| Bench | Row | Limit | ss_cold_high | ff_hot_low | ss_hot_bcs | ff_cold_wcs | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| deadline | deadline_forced | min 2  | 2 | 2 | 2 | 2 | 2 | 2 |
| deadline | select_agreement | max 0  | 0 | 0 | 0 | 0 | 0 | 0 |
| ota_loop | phase_margin_cm | min 55 deg | 78.92 | 68.43 | 68.19 | 78.94 | 74.07 | 71.63 |
| ota_loop | phase_margin_dm | min 55 deg | 75.98 | 67.24 | 67.63 | 74.99 | 73.36 | 70.61 |
| ron | switch_resistance | max 40 ohm | 15.92 | 24.66 | 30.91 | 14.48 | 26.4 | 25.1 |
| startup | startup | max 2000 ns | 200.7 | 2200 (missed) | 251.3 | 2200 (missed) | 251 | 151 |
| vgs | nonoverlap | min 0.4 ns | 1.093 | 0.8077 | 1.486 | 0.6718 | 1.218 | 1.287 |
| vgs | p1e_lead | min 0.1 ns | 0.6537 | 0.5868 | 1.012 | 0.4264 | 0.7648 | 0.8813 |
| vgs | p2e_lead | min 0.1 ns | 0.6009 | 0.5485 | 0.8957 | 0.4058 | 0.6997 | 0.7744 |
| vgs | precharge | max 5 mV | 9.345 (missed) | 22.67 (missed) | 26.93 (missed) | 6.192 (missed) | 15.4 (missed) | 23.21 (missed) |
| vgs | precharge_gap | min 0.1 ns | 0.3511 | 0.3604 | 0.6027 | 0.2368 | 0.5713 | 0.3811 |
| vgs | vgs_variation | max 20 mV | 6.37 | 12.91 | 11.05 | 8.514 | 10.88 | 9.255 |
| vgs | vgs_variation_tight | max 10 mV | 6.37 | 12.91 (stretch, missed) | 11.05 (stretch, missed) | 8.514 | 10.88 (stretch, missed) | 9.255 |

- ron_mdac ran at all six corners; no row holds its figures.
- startup misses at ff_hot_low and ff_cold_wcs. The tail settles within 1.7 percent of 80 uA, but the output common mode settles 5.61 and 5.15 mV above vcm against the 5 mV window, so settle_ns reads the run's length (2200 ns). At the four locked corners the same bench gives 2.5 mV or less (startup bench, run of d12d4be). At ff_cold the offset moved from 2.47 to 4.73 mV when the capacitors from the CMFB refresh plates to ground went from 20 to 40 fF (startup bench), so the charge that the CMFB switches leave on those plates is the likely cause. It was not traced further at the crossed corners, and it is listed in signoff/pending (crossed_corners), not mended.
- precharge misses at every crossed corner, as it does at the locked corners (signoff/pending).
- The 10 mV stretch of the VGS variation misses at ff_hot_low, ss_hot_bcs and sf_cold. The 20 mV row holds everywhere.

Every other row holds at every crossed corner.
