# Gain margin at load

## What failed

With ldo_ea and ldo_bias extracted, the loop's gain margin was 3.0 to 5.4 dB at 1 and 5 mA at every corner, and 9 to 10 dB at no load (Design review of the architecture, finding RV1). At tt it was 3.07 dB at 1 mA and 3.13 dB at 5 mA, with the phase passing -180 degrees at 8.4 and 10.9 MHz. The phase-margin rows did not see it, since the phase margin at load was 81 to 89 degrees at tt.

## Cause

Rz, a fixed res_high_po of about 4.3 kOhm, places its zero with Cc near 3.4 MHz, at the second pole at no load. At load the output pole moves far up, so the zero has no pole left to cancel, and above it the loop gain sits on a plateau of about gm1 Rz, between -0.4 and -4.8 dB, up to 7.5 MHz. Fixed values cannot serve both ends: in a sweep of Rz alone at tt, 0.15 to 0.8 kOhm gives 10.0 dB or more at 1 and 5 mA, but 0.6 kOhm leaves 39.1 degrees at no load with 20 pF, against 50.6 degrees with 4.3 kOhm (Design review of the architecture, finding CR2).

## Fix

The nulling resistance now follows the load. A pfet_01v8 of 200/0.3 (Mt) sits in triode across Rz, at zero Vds, with its body at vout. Its gate comes from a diode-connected 5/0.3 pfet (Md) whose source sits at vout, so its conductance follows the current in Md. A copy of one unit of the pass device (Mr, 5/0.3, gate on gate) senses the pass current over 400 to 550. A copy of the bleed at 1/293 (Mc, 3/1 from vbn) takes the bleed's share of it, and a 1:1 nfet mirror sends the rest, about the load current over 600, into Md. At no load Md is off and Rz alone sets the zero, as before. The copy can sink 6 % (slow_cold) to 22 % more than the replica carries there. The quiescent current at tt rises from 146.19 uA to 146.36 uA.

| load | Rz with Mt, tt |
|---|---|
| 0 mA | 4.29 kOhm |
| 1 mA | 0.71 kOhm |
| 5 mA | 0.27 kOhm |

Cz (3.2 pF across Rz) is gone. It damped the resonance of Rz's inductive output at 5 mA (note Nulling-resistor resonance at full load), which needs Rz of kilohms at load. It also put a pole near 12 MHz that cost phase at no load: in an exploratory run of an earlier sizing with Cz kept, the gain margin at no load was 9.0 to 10.0 dB, and without it 10.6 dB or more.

The gain margin is the smallest of -gain where the phase passes -180 degrees or its odd multiples, read from the loop-gain table that the stability bench writes. Every case has a single crossing. Worst case over 0 and 20 pF at vout, by `signoff sim signoff/bohea_rail.toml stability --corner C` with the core extracted:

| corner | gain margin, 0 mA | 1 mA | 5 mA | phase margin, worst |
|---|---|---|---|---|
| tt | 10.94 dB | 10.71 dB | 11.24 dB | 53.1 deg, 0 mA, 20 pF |
| slow_cold | 11.73 dB | 11.72 dB | 12.34 dB | 54.3 deg, 0 mA, 20 pF |
| fast_hot | 10.64 dB | 10.98 dB | 11.65 dB | 54.9 deg, 0 mA, 20 pF |
| sf_cold | 11.74 dB | 12.17 dB | 13.03 dB | 51.7 deg, 0 mA, 20 pF |
| fs_hot | 10.84 dB | 11.05 dB | 11.81 dB | 55.1 deg, 0 mA, 20 pF |

Light loads keep 6 dB but dip under 10 dB, since below about 0.1 mA Md is still nearly off while the pass device's gm has grown. With `--at iload=I --at cload=0` the worst case is 9.50 dB at fast_hot and 50 uA (9.55 dB at 80 uA, 9.99 dB at 140 uA), 9.56 dB at tt and 9.85 dB at fs_hot; at 50 uA with 20 pF it is 10.29 dB or more. At 0.2, 0.5 and 2 mA it is 10.16 dB or more at every corner. Over ten mismatch samples at no load with 20 pF, it is 11.85 dB or more at slow_cold and 11.40 dB or more at fs_hot. PSRR, noise and the model's PSRR do not move. The load step grows from 50.8 mV to 55.9 mV at slow_cold, since the zero no longer lifts the loop gain at load.

Cc and the fixed Rz have since grown to 11.6 pF and 7 kOhm for the phase margin at -40 C with low passives, which lowers the gain margin at no load to 9.0 dB worst over the five corners in the sign-off run (note "Phase margin at -40 C with low passives").
