# Integrator second stage and the first stage's balance

## What failed

At fast_hot in the held phase, the integrator's output rose to 1.86 V, against a rest level of 1.47 V, and the nulling pair ran out of range: vout stood 4.5 mV above vref. The figures come from trial decks of the regulator with the prototype of ldo_chop, on the schematic.

## Cause

The second stage was an lvt pfet with less source degeneration than the load it follows. At the load's gate level it would carry about 20 times its sink's current, so the integrator input had to rise about 0.2 V above the load diode to starve it. The first stage's output current then differed from the balance by that voltage over its output resistance, an offset of about 4.6 mV at the auxiliary input that no chopping removes, since it arises after the output chopper.

## Fix

The second stage is a quarter replica of the load: pfet_01v8_lvt 20/4 over four times the load's resistance, and its resistor load carries about a quarter of the load's current near the rest level. integrator_input now rests within 10 mV to 60 mV of load_diode at the five corners, and the held-phase error is 0.03 mV to 0.5 mV.
