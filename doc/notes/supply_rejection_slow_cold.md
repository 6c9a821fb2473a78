# Supply rejection at slow_cold

## What failed

The psrr row asks for 40 dB at 10 kHz and 5 mA at every corner. The signoff run of the first-cut schematic gave 44.6 dB at tt and 46.5 dB at fast_hot, but 18.6 dB at slow_cold (ss, 1.6 V, -40 C) and 2.7 dB at sf_cold. The folded output branch has ended it (see the last section).

## Cause

At slow_cold the pfet_01v8 pass device needs about 1.03 V of Vsg for 5.1 mA, so its gate sits near 0.57 V. The amplifier tail sits at 1.2 V minus the pair's Vgs, about 0.49 V, because the pair's threshold with body effect is highest there. The ref input device, whose drain is the pass gate, is left with 74 mV of Vds (dr1_dr5_headroom case, ss_cold_low) and works at the edge of triode. Its gate-drain capacitance then grows towards half its 17 pF of channel, and it couples the gate's supply ripple into the filtered reference, whose impedance at 10 kHz is about 200 kOhm. The output follows the reference.

The supply sweep of the psrr bench at slow_cold shows the edge (signoff sim of the schematic, `--at vdd=...`):

| vin (V) | 1.60 | 1.65 | 1.70 | 1.75 | 1.80 |
|---|---|---|---|---|---|
| psrr_db | 18.6 | 30.4 | 38.0 | 41.4 | 42.5 |

For 40 dB the ref device needs about 0.25 V of Vds, so the gate must stay above about 0.7 V and the pass device must carry 5.1 mA at Vsg of 0.9 V. At -40 C on the ss models a pfet_01v8 at L = 0.18 um carries 0.1 uA/um there, which needs about 50 mm of gate, near 90 pF of gate capacitance and a fast_hot leakage of a few mA against a bleed of 175 uA.

## Attempts

These were exploratory ngspice runs of the first-cut schematic at ss, -40 C and 1.6 V with 5 mA, not kept as benches. Some used an ideal 2 uA current into the unit device in place of ldo_bias, as the bias column says.

| attempt | change | bias | gate minus tail | psrr at 10 kHz |
|---|---|---|---|---|
| 1 | input pair 400/5, pass device 5 mm | ldo_bias | 49 mV | 12.0 dB |
| 1 | input pair 200/10, pass device 5 mm (the first cut) | ldo_bias | 83 mV | 18.9 dB |
| 1 | input pair 100/20, pass device 5 mm | ldo_bias | 130 mV | 23.2 dB |
| 1 | input pair of two 50/20 in series, pass device 4 mm | ideal | 199 mV | 27.6 dB |
| 2 | input pair 100/20, pass device 4 mm and 6 mm | ideal | 126 and 148 mV | 22.4 and 26.6 dB |
| 3 | pass device at L = 0.15 um with narrow fingers | ideal | more drive at slow_cold, but 1.27 V out at fast_hot with no load | not kept |

Two series devices in attempt 1 move the ref device furthest from triode, but they halve gm1 and the tt figure falls to 38 dB. Every change that lowers the gate floor enough costs a binding row elsewhere, so the row was out of reach for the five-transistor amplifier.

## How the folded output branch ended it

The ref device's drain is now the folding node, which sits 0.32 V below vin at slow_cold, and a pfet cascode carries the difference current down to gate. The gate can fall to the sink's floor, about 0.25 V, while the ref device keeps its Vds. The pass device moved to 3 mm at L = 0.3 um, which needs 1.21 V of Vsg for 5.1 mA at sf_cold, so the gate sits at 0.39 V there. The psrr bench prints the ref device's Vds (vds_ref_mv) with its figure. In the signoff run of the schematic it is 0.78 V at slow_cold and 0.74 V at sf_cold, and PSRR is 42.0 dB and 42.0 dB there, close to gm1/(2 pi 10 kHz Cc).
