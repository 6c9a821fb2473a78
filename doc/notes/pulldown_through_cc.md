# Pull-down through the compensation capacitor

## What failed

The first trial of the folded output branch switched a plain nfet of 0.42/1 from gate to vss whenever the folding node collapsed. In the loadstep bench the output then rose 160 mV at tt and 260 mV at sf_cold on the step from 0.5 mA to 5 mA, where the plan expected a dip of about 50 mV. These figures come from exploratory `signoff sim` runs of that trial netlist, which is not kept.

## Cause

The folding node collapses as soon as the ref device takes more than the standing current from it, which is about 20 mV of output error (2.5 uA over a gm1 of 130 uS). The pull-down then sank about 30 uA. In a Miller-compensated loop that current flows through Cc, so vout slews up at about I/Cc, 3 V/us. The folding node recovers only some 60 ns after vout has passed the reference, and by then vout was 190 mV high.

## Fix

The pull-down is now a switched sink. Mpull only switches, and Mlim, two bias units from vbn, sets the current to about 5 uA at tt. A 1 us edge needs only (Cc + C1) times 0.13 V/us, about 2.3 uA, at the gate. The detector is a cascode unit (Msense) against about 20 nA, so it trips only when the cascode current has collapsed. The deviation is 38 mV to 46 mV over the five corners, with and without 20 pF at vout.
