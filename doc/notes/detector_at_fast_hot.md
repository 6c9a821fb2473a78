# Standing current lost at fast_hot

## What failed

In the second trial of the folded output branch the output error at no load was 3.5 mV at fast_hot and 3.8 mV at fs_hot, against under 1 mV at 5 mA. The standing source's resistor carried 278 mV at 5 mA and 247 mV at no load at fs_hot, so the source lost 11 % of its current as the gate rose. These figures come from exploratory operating-point runs of that trial netlist through `signoff sim`, which is not kept.

## Cause

Two things took current from the standing source. The pull-down detector was an lvt pfet with its source on the standing source's resistor node. At 125 C its threshold falls to about 0.35 V while it sat at 0.2 V to 0.3 V, so it conducted at rest. The standing source itself was two 4/4 lvt units, in moderate inversion, and left saturation when the folding node rose with the gate at no load.

## Fix

The detector now compares a replica cascode unit (Msense) with the cascode bias. Minv draws from fold_level, which the folding node never falls below at rest, so it is off at every corner. The standing source and its reference are 8/4 units, in weak inversion, which saturate within about 0.15 V. The no-load error at fs_hot is now about 0.1 mV at the nominal sample.
