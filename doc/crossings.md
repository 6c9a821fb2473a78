# Crossings of the ranges

`make crossings` runs each block's shortest bench once at the crossings of the specification's ranges, outside CI, on the schematic netlists of the folded amplifier. The corners are those of `tests/cases/crossings.toml`. In the kit's models sf is the slow pfet with the fast nfet, and fs the reverse. Accuracy here is one nominal sample, without mismatch. Every figure below comes from one `make crossings` run of the schematic, with ldo_chop in the regulator.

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
| bias_startup | settle_us | 8.1 | 7.9 | 8.1 | 7.4 | 6.7 | 7.5 | 8.0 |
| ea_noise | flicker_corner_khz | 6.1 | 5.8 | 6.3 | 4.7 | 8.3 | 4.8 | 5.0 |
| ea_noise | gm_ratio | 0.265 | 0.255 | 0.268 | 0.252 | 0.249 | 0.255 | 0.256 |
| accuracy | error_0ma_mv | 2.1 | 1.1 | 2.5 | 1.1 | 1.5 | 1.6 | 1.9 |
| accuracy | error_5ma_mv | 1.8 | 0.8 | 2.2 | -0.8 | 1.2 | 1.3 | 1.6 |
| accuracy | vds_ref_5ma_mv | 785 | 768 | 742 | 443 | 1069 | 678 | 633 |
| loadstep | deviation_mv | 46.2 | 43.7 | 47.0 | 53.3 | 38.8 | 54.1 | 55.1 |
| psrr | psrr_db | 43.3 | 43.3 | 43.3 | 42.7 | 43.7 | 43.4 | 43.5 |

| bench | figure | ss_hot_low | sf_hot_low | ss_passives_low | sf_passives_low | ff_passives_high | fs_passives_high |
|---|---|---|---|---|---|---|---|
| bias_startup | settle_us | 7.7 | 7.9 | 7.9 | 8.1 | 6.3 | 6.3 |
| ea_noise | flicker_corner_khz | 3.9 | 4.0 | 7.6 | 7.8 | 4.6 | 3.7 |
| ea_noise | gm_ratio | 0.253 | 0.252 | 0.268 | 0.271 | 0.246 | 0.244 |
| accuracy | error_0ma_mv | 2.1 | 2.3 | 2.1 | 2.4 | 1.8 | 1.3 |
| accuracy | error_5ma_mv | 1.3 | 1.6 | 1.8 | 2.2 | -0.7 | -2.2 |
| accuracy | vds_ref_5ma_mv | 519 | 472 | 790 | 747 | 782 | 824 |
| loadstep | deviation_mv | 58.7 | 60.7 | 34.9 | 35.9 | 59.1 | 58.9 |
| psrr | psrr_db | 43.2 | 43.2 | 45.3 | 45.4 | 41.8 | 41.9 |

Figures in bold miss the specification's limit.

## Misses

The supply rejection holds at every crossing, 41.8 dB or more, including ss and sf at 1.6 V and 27 C and 125 C, and the ref device keeps 443 mV or more of Vds. The ea_noise bench holds the amplifier's gate where the regulator holds it at 5 mA (0.38 V at sf_cold_low to 1.19 V at fs_passives_high), so its cascode stays saturated at 1.6 V and 125 C too, and the flicker corner is 8.3 kHz at most (ff_cold_high), against 10 kHz. An earlier ea_noise bench held the gate at 1.2 V, above the folding level at 1.6 V and 125 C, and read up to 24.3 kHz there (Design review of the architecture, finding RV3). No crossing misses a limit.

## Design-review cases

| case | tt | ss_cold_low | sf_cold_low | ff_passives_high | holds when |
|---|---|---|---|---|---|
| dr1_dr5_headroom, fb device Vds | 596 mV | 273 mV | 186 mV | 908 mV | at least 180 mV |
| dr1_dr5_headroom, ref device Vds | 829 mV | 785 mV | 742 mV | 782 mV | at least 300 mV |
| dr1_dr5_headroom, gate | 770 mV | 421 mV | 385 mV | 1160 mV | at least 300 mV |
| dr7_precharged_filter, overshoot | 0 mV | 0 mV | 0 mV | 0 mV | at most 120 mV |
| dr7_vin_dip, overshoot | 67.5 mV | **368.5 mV** | **396.0 mV** | **144.0 mV** | at most 120 mV |
| dr8_bias_off | voided | voided | voided | voided | the run is voided |
| dr9_vsense_open, vout at 1 ms | 0.0004 mV | 0.0004 mV | 0.0004 mV | 0.028 mV | under 100 mV |

The dr8_bias_off case holds when signoff reports the run as failed, which `make crossings` prints as "did not run to the end". The precharged case is also the row startup_overshoot_precharged of the sign-off at the five corners. Its overshoot is gone since ldo_chop's input switches conduct before vin rises and discharge part of the filter (note "Input chopper before vin rises"). The input dip misses at the cold corners and at ff with high passives (note "Input dip at the cold corners") and is listed in `signoff/pending` under the key vin_dip.

### Chopped mode's clock loss

| case | tt | ss_cold_low | sf_cold_low | ff_passives_high | holds when |
|---|---|---|---|---|---|
| cr3_clock_stopped_high, rest after the stop | 5.9 us | 6.6 us | 5.5 us | 7.1 us | at most 12 us |
| cr3_clock_stopped_high, vout less the continuous point | -0.18 mV | 0.33 mV | 0.53 mV | -2.33 mV | a few mV, the reference filter still settling |
| cr3_clock_stopped_low, rest after the stop | 5.8 us | 6.6 us | 5.5 us | 7.1 us | at most 12 us |
| cr3_clock_stopped_low, vout less the continuous point | -0.20 mV | 0.33 mV | 0.53 mV | -2.30 mV | a few mV |
| cr3_clock_absent_start, enable's peak | 61 mV | 76 mV | 53 mV | 47 mV | well under a gate threshold |
| cr3_clock_absent_start, vout less vref at 1.5 ms | 1.3 mV | 2.1 mV | 2.4 mV | 1.2 mV | within 15 mV |

In every case the chopper-stabilising path rests once the clock is gone, and never starts without a clock (Design review of the architecture, finding CR3).
