# Input chopper before vin rises

## What was seen

With ldo_chop in the regulator, the row startup_overshoot_precharged fell from 75.5 mV (sf_cold) to 0.001 mV, and in the precharged start-up at sf_cold vout sits at 0.52 V at the initial operating point, with vin at 0 V and vref at 1.2 V. The figures come from `signoff run signoff/bohea_rail.toml` with the core extracted, before and after ldo_chop went in.

## Cause

Until vin rises, the chopper phases are at 0 V and every pfet switch of the input chopper conducts, with its well at vin. The switches join ref_f to fb through the auxiliary gates, so the charged filter feeds vout through them and loses part of its charge before the regulator starts. vout then follows ref_f back up with the filter's time constant instead of catching a fully charged reference.

## Status

This is a change of behaviour, not a failure: no overshoot and a start-up of 565 us at sf_cold precharged, within 2000 us. It holds only while vin is below the pfets' threshold; once the timing section has a supply, the switches park in phase one and ref_f sees only the auxiliary gate it is parked on.
