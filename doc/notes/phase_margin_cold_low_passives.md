# Phase margin at -40 C with low passives

## What failed

With no load at -40 C and the low passive corner, the phase margin fell under 45 degrees. `signoff run signoff/bohea_rail_low_passives.toml` on the circuit before the fix, core extracted, gave 39.2 degrees at sf_passives_low with 20 pF at vout (42.5 with none), 42.8 at ss_passives_low, and 44.2 and 44.9 at ff at 1.6 V and 1.98 V, all with 20 pF. At 1 and 5 mA the margin stayed above 57 degrees, and the gain margin was 9.7 dB or more. The five corners of the sign-off pair -40 C only with high passives, where the worst case was 46.7 degrees (sf_cold, 20 pF).

## Cause

The no-load crossover is gm1/Cc, with gm1 set by res_high_po through the bias and Cc a MIM, so low passives move it from about 1.0 MHz to 1.6 MHz. The poles above the crossover do not move with them: the pass gate's capacitance is the pass device's, and in exploratory runs at sf_passives_low 2 pF more or less on the gate moved the margin by about 4 degrees, where 40 fF on the mirror or the folding node moved it by 0.3 to 0.5 degrees. Once the MIM ran low, Cc of 11 pF split the poles too little against the pass gate's own capacitance.

## Attempts

Trial netlists of ldo_pass, run through `signoff sim` with the core extracted, at the four crossings and the five corners (exploratory). Empty cells were not run. The input dip's overshoot at ff_passives_high (case dr7_vin_dip, schematic) was 137.7 mV before the change, and a change that raised it by more than a tenth was left out.

| change | phase margin, worst | gain margin, worst | PSRR, worst | dip at ff_passives_high | kept |
|---|---|---|---|---|---|
| Rz 8 um to 11 um and 14 um alone | 42.4 and 44.7 deg | 9.1 and 7.7 dB | 41.84 dB | 131.0 mV at 14 um | no, under 45 deg |
| Cz of 0.5 pF to 2 pF across Rz | 39.0 to 38.1 deg | 9.4 to 8.6 dB | | | no, worse |
| bleed of 40 units | 41.4 deg | 9.6 dB | | | no, 11 uA more |
| Cc 81 x 81 um | 47.5 deg | 11.3 dB | 40.37 dB | 165.8 mV (78 x 78 um) | no, dip |
| Cc 78 x 78 um, Rz 11 um | 47.5 deg | 9.5 dB | 40.99 dB | 159.5 mV | no, dip |
| Cc 77 x 77 um, Rz 12 um | 47.2 deg | 8.9 dB | 41.20 dB | 152.0 mV | no, dip |
| Cc 76 x 76 um, Rz 13 um | 46.7 deg | 8.3 dB | 41.41 dB | 144.0 mV | yes |

A larger Cc raised the dip's overshoot and cost supply rejection at 10 kHz. A longer Rz puts the zero lower, which buys phase, but raises the loop gain where the phase passes -180 degrees.

## Fix

Cc is 76 x 76 um (11.6 pF at tt) and Rz 0.69 x 13 um of res_high_po (6.6 kOhm with Mt across it at no load, 0.76 kOhm at 1 mA, 0.28 kOhm at 5 mA at tt, from the model_psrr block runs of the sign-off). `signoff run signoff/bohea_rail_low_passives.toml` now gives 46.7 degrees worst (sf_passives_low, no load, 20 pF) and a gain margin of 8.3 dB worst (ff at 1.98 V, no load), SIGNOFF PASS. The chopped-mode ripple and injection shift at tt move by 1 % (52.4 uV and 1.05 mV in the sign-off run). Between no load and 1 mA the gain margin dips lowest near 50 uA, where the replica diode has barely started to turn Mt on: 6.8 dB at ff at 1.98 V and -40 C with low passives, and 7.5 dB or more at the five corners (exploratory). A wider Mt (300/0.3) lifted that to 7.2 dB and was not kept, since the rows at 0, 1 and 5 mA did not need it.
