# Bias-line noise in the nulling path

## What failed

With the second stage of the integrator loaded by an nfet mirror from vbn, the chopped mode's input-referred density at 1 kHz was about 2.1 times its white floor at the five corners, and the estimated 1/f corner 1.0 kHz to 1.3 kHz against the 1 kHz row. In the held-phase .noise, the largest contributor at 1 kHz was the bias core's own device (xbias.xm1), 15 nV/rtHz, and the second stage's load the next. The figures come from trial decks of the amplifier with the prototype of ldo_chop, on the schematic.

## Cause

The integrator's output current has to balance the second stage's load current. Any noise in that load, here the bias core's 1/f on vbn times the mirror's gm, moves the first stage's output and appears at the auxiliary input unchopped, since it enters after the output chopper.

## Fix

The second stage's load is 400 kOhm of res_high_po, which has no 1/f and carries nothing of vbn. Two other trials did not work: an RC on the chopper's copy of vbn (1 MOhm and 1.8 pF) filters only above 40 kHz and added its own 128 nV/rtHz; source degeneration of the vbn mirrors cut their current by most of itself, since their reference is not degenerated. With the resistor load, chopped_noise reads a corner of 0.5 kHz to 0.9 kHz in the trial decks.
