# Input dip at the cold corners

## What fails

The design-review case dr7_vin_dip drops vin to 1.3 V for 100 us after start-up with no load and then returns it in 1 us. With the folded amplifier the output overshoots by 352.5 mV at ss_cold_low, 396.4 mV at sf_cold_low and 129.6 mV at ff_passives_high when vin returns, against the 120 mV of the start-up row, and by 66.6 mV at tt. The first cut held it to 54 mV at tt. These figures come from the `make crossings` run of tests/cases/dr7_vin_dip.sp, which is outside CI. The case stays in as a listed miss in signoff/pending.

## Cause

At 1.3 V and -40 C the mirror needs about 0.8 V above the tail, so the fb device is crushed, while the ref device, whose drain is now the folding node near vin, stays saturated. The amplifier then reads the output as low. The sink takes the gate down to about 0.1 V, the pass device is fully on, and vout follows vin to 1.3 V. When vin returns, vout rides it up to 1.58 V until the cascode has lifted the gate again. In the first cut the gate was the ref device's drain and could not fall below the tail, about 0.5 V, where the pass device is nearly off at -40 C. The miss at ff_passives_high, where vin returns by 0.68 V in 1 us, has not been analysed apart from this.

## Attempts

| attempt | change | dip overshoot at slow_cold and sf_cold (exploratory) | release at 1.6 V over 40 samples |
|---|---|---|---|
| 1 | release replica scaled to the new fb half, with a ref-side partner, comparator at 35 % of the replica tail | 375 mV and 397 mV: the comparator settles at its threshold, rel at 0.76 V, which is not low enough to turn the pfet_01v8 clamp on at 1.3 V and -40 C | every sample released |
| 2 | replica diode 0.42/1.5 lvt over 500 kOhm, so the replica loses headroom first | 90 mV and 97 mV | partial clamp at sf_cold, errors down to -12.9 mV |
| 3 | replica resistor 750 kOhm, comparator at 45 % | 96 mV and 97 mV | one of 40 samples at sf_cold stays clamped |

These are exploratory `signoff sim` runs of trial netlists; the accuracy bench with 40 samples judged the release. The kept circuit is attempt 1, which releases at every corner and sample. A replica comparator cannot separate 1.3 V from 1.6 V at sf_cold with margin under mismatch, because the real fb device keeps only 0.19 V there. An undervoltage detector on vin with hysteresis, outside the amplifier's own headroom, would mend it, and is a new block.
