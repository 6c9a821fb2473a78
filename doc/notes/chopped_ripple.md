# Chopped-mode ripple

## What failed

With both choppers making before they break, vout still moved 50 uV to 60 uV peak-to-peak over 20 clock periods at tt and 5 mA, less its trend, against the 20 uV row.

## Cause

Two parts remain. The timing section's edges drew their charge through vin's 1 Ohm and 1 nH source, which put spikes of about 0.5 mV on vin and about 50 uV on vout for a few nanoseconds after each edge. Between the edges ref_f and vout carry a sawtooth of about 12 uV: the input switches leave a net charge of about 0.5 fC on ref_f at each edge, which ref_f's 60 pF integrates and the 2.2 MOhm filter resistor returns; its mean is the injection shift of about 1 mV.

## Attempts

1. Make-before-break choppers (note "Chopper gap and floating auxiliary gates"): 145 uV to 64 uV.
2. The timing section on its own supply, vin through res_high_po into a 2 pF MIM: 64 uV to 44 uV with 20 kOhm. 20 kOhm dropped 130 mV at tt with the clock running, which brings the switches' off level too close to the 1.2 V common mode at 1.6 V; 5 kOhm drops about 35 mV and gives about 56 uV.
3. Half-size dummies on the ref and fb sides of the input switches, driven opposite: 44 uV to 33 uV with 20 kOhm; the sawtooth stays, since the net charge comes from the switches' different charge split at turn-on and turn-off.

The row chopped_ripple stays in signoff/pending with its figure from the sign-off run. Smaller input switches would cut the charge but raise their thermal noise in the plateau; a local decoupling capacitor of tens of picofarads on the timing supply, or phase drivers with slower edges, are the next steps.
