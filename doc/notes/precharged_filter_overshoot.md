# Start-up with the filter already charged

## What failed

Design-review finding DR7 asks that the output not overshoot when vin ramps with the reference filter already at 1.2 V (after a vin dip, or with the bandgap up first). The dr7_precharged_filter case overshoots by 192 mV at tt and 247 mV at ff with hot passives, against the 120 mV of the start-up row. The case with a vin dip to 1.3 V was met then (54 mV); the note "Input dip at the cold corners" covers it for the folded amplifier.

## Cause

With vin at 0 V and ref_f at 1.2 V, the 2000 um^2 ref input device is strongly inverted from its gate to a source and drain at 0 V, and holds about 12 pC of channel charge. As vin ramps the tail and the gate node rise, the channel empties, and that charge lands on the filter's 60 pF. ref_f is kicked to about 1.34 V, and the output follows it. The kick then decays with the filter's 120 us time constant.

The replica clamp does not help here: the replica's own gate is at 1.2 V, so it reports headroom as soon as the bias runs, which is when the kick happens.

## Fix

A larger filter capacitor would shrink the kick in proportion, and a switch across the filter resistor would let the reference source absorb it in about a microsecond, but both change the filter or its ports, whose noise and corner must stay. The fix is in ldo_ea. A timer holds the clamp on for about one filter time constant after the bias starts: Mh, an lvt pfet of 0.42/20 on the pull-up's bias, charges Ch (2.5 pF) with 3 nA to 17 nA over the corners, and Mc2 holds gate at vin until Ch has risen to 0.3 V to 0.9 V. The output passes 0.6 V 130 us (fast_hot) to 290 us (slow_cold) after vin starts to ramp, in exploratory runs of the schematic through `signoff sim`. By then most of the kick has decayed through the filter resistor, and the output rises on a reference that is already close to 1.2 V. The normal start-up is not slowed, because the reference still takes four to five time constants to settle.

The case is now the row startup_overshoot_precharged of signoff/bohea_rail.toml, the startup bench with precharge = 1, at every corner. Its worst figure in the signoff run of the schematic is 77.5 mV at sf_cold, against 120 mV. The timer is charged once per power-up, so a vin dip to near 0 V and back within a few hundred microseconds, with the reference still up, is not covered.
