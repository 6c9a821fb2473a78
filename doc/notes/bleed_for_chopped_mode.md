# Bleed for the chopped mode

## What failed

ldo_chop draws about 22 uA while the chopped mode runs, and the regulator drew 146.4 uA at tt with no load, against 150 uA. With the bleed at 44 bias units, the chopped mode's input current would be about 168 uA.

## Cause

The bleed sets the pass device's gm at no load, so the output pole at no load falls as the bleed shrinks. Each bias unit taken from the bleed costs about 0.56 degrees of phase margin at no load (sf_cold), with the core extracted.

## Fix

The bleed is 36 units (720/1, about 98 uA at tt), and the bleed's copy Mc in ldo_pass is scaled with it. The continuous mode then draws about 124.5 uA and the chopped mode, with the clock running, about 146 uA at tt. Stability screens of the five corners with the core extracted gave 50.1 degrees worst at no load and 47.1 degrees with 20 pF for 36 units, and 48.3 and 45.4 degrees with 100 fF more on fold and mirror. The values of the sign-off run are in the README.
