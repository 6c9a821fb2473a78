# Crossings of the ranges

`make crossings` runs each block's shortest bench once at the crossings of the specification's ranges, outside CI, on the schematic netlists of the folded amplifier. The corners are those of `tests/cases/crossings.toml`. In the kit's models sf is the slow pfet with the fast nfet, and fs the reverse. Accuracy here is one nominal sample, without mismatch. Every figure below comes from one `make crossings` run of the schematic.

| corner | process | vin | temperature | passives |
|---|---|---|---|---|
| ss_cold_low | ss | 1.6 V | -40 C | typical |
| fs_cold_low | fs | 1.6 V | -40 C | typical |
| sf_cold_low | sf | 1.6 V | -40 C | typical |
| ff_hot_low | ff | 1.6 V | 125 C | typical |
| ff_cold_high | ff | 1.98 V | -40 C | typical |
| ss_room_low | ss | 1.6 V | 27 C | typical |
| sf_room_low | sf | 1.6 V | 27 C | typical |
| ss_hot_low | ss | 1.6 V | 125 C | typical |
| sf_hot_low | sf | 1.6 V | 125 C | typical |
| ss_passives_low | ss | 1.6 V | -40 C | low |
| sf_passives_low | sf | 1.6 V | -40 C | low |
| ff_passives_high | ff | 1.98 V | 125 C | high |
| fs_passives_high | fs | 1.98 V | 125 C | high |

## Results

| bench | figure | ss_cold_low | fs_cold_low | sf_cold_low | ff_hot_low | ff_cold_high | ss_room_low | sf_room_low |
|---|---|---|---|---|---|---|---|---|
| bias_startup | settle_us | 8.0 | 7.9 | 8.3 | 7.5 | 6.7 | 7.6 | 8.0 |
| ea_noise | flicker_corner_khz | 9.0 | 6.8 | 8.9 | **24.3** | 7.2 | 4.9 | 4.8 |
| ea_noise | gm_ratio | 0.279 | 0.265 | 0.279 | 0.278 | 0.250 | 0.266 | 0.265 |
| accuracy | error_0ma_mv | 1.9 | 0.9 | 2.3 | -0.1 | 1.3 | 1.4 | 1.7 |
| accuracy | error_5ma_mv | 1.6 | 0.6 | 2.1 | -1.9 | 1.1 | 1.1 | 1.4 |
| accuracy | vds_ref_5ma_mv | 785 | 768 | 742 | 437 | 1070 | 678 | 633 |
| loadstep | deviation_mv | 37.0 | 35.4 | 39.6 | 49.4 | 35.4 | 43.1 | 45.2 |
| psrr | psrr_db | 43.9 | 43.8 | 43.8 | 43.3 | 44.3 | 44.0 | 44.0 |

| bench | figure | ss_hot_low | sf_hot_low | ss_passives_low | sf_passives_low | ff_passives_high | fs_passives_high |
|---|---|---|---|---|---|---|---|
| bias_startup | settle_us | 7.8 | 8.0 | 7.9 | 8.0 | 6.5 | 6.4 |
| ea_noise | flicker_corner_khz | **11.8** | **10.6** | **11.1** | **10.4** | 3.7 | 3.2 |
| ea_noise | gm_ratio | 0.276 | 0.271 | 0.283 | 0.284 | 0.246 | 0.244 |
| accuracy | error_0ma_mv | 1.0 | 1.3 | 1.9 | 2.3 | 0.4 | -0.3 |
| accuracy | error_5ma_mv | 0.3 | 0.7 | 1.6 | 2.1 | -1.9 | -3.5 |
| accuracy | vds_ref_5ma_mv | 519 | 472 | 790 | 747 | 775 | 806 |
| loadstep | deviation_mv | 49.9 | 51.6 | 31.0 | 33.2 | 54.9 | 54.7 |
| psrr | psrr_db | 43.7 | 43.7 | 45.9 | 45.9 | 42.2 | 42.4 |

Figures in bold miss the specification's limit.

## Misses

The supply rejection holds at every crossing, 42.2 dB or more, including ss and sf at 1.6 V and 27 C and 125 C, and the ref device keeps 437 mV or more of Vds. The ea_noise buffer bench misses its 10 kHz flicker corner at 1.6 V and 125 C (24.3 kHz at ff) and at -40 C with low passives (11.1 kHz at ss). That bench ties gate to ref at 1.2 V, which at 1.6 V and 125 C lies above the folding level, so the cascode leaves saturation. In the regulator at 5 mA the gate sits near 0.77 V there, and the noise bench of the whole regulator gives 10.8 to 14.5 uVrms at these crossings, against 30 uVrms. The misses are listed in `signoff/pending` under the key crossings.

## Design-review cases

| case | tt | ss_cold_low | sf_cold_low | ff_passives_high | holds when |
|---|---|---|---|---|---|
| dr1_dr5_headroom, fb device Vds | 596 mV | 274 mV | 187 mV | 910 mV | at least 180 mV |
| dr1_dr5_headroom, ref device Vds | 829 mV | 785 mV | 742 mV | 775 mV | at least 300 mV |
| dr1_dr5_headroom, gate | 770 mV | 421 mV | 385 mV | 1160 mV | at least 300 mV |
| dr7_precharged_filter, overshoot | 62.5 mV | 78.9 mV | 96.2 mV | 29.7 mV | at most 120 mV |
| dr7_vin_dip, overshoot | 66.6 mV | **352.5 mV** | **396.4 mV** | **129.6 mV** | at most 120 mV |
| dr8_bias_off | voided | voided | voided | voided | the run is voided |
| dr9_vsense_open, vout at 1 ms | 0.0004 mV | 0.0003 mV | 0.0003 mV | 0.022 mV | under 100 mV |

The dr8_bias_off case holds when signoff reports the run as failed, which `make crossings` prints as "did not run to the end". The precharged case is also the row startup_overshoot_precharged of the sign-off at the five corners. The input dip misses at the cold corners and at ff with high passives (note "Input dip at the cold corners") and is listed in `signoff/pending` under the key vin_dip.
