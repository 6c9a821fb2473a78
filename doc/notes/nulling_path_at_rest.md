# Nulling path at rest

## What failed

The first sign-off run with ldo_chop in the regulator gave 30.9 dB of PSRR at sf_cold in the continuous mode, against 42.0 dB without it, and moved vout 3 mV; the integrated output noise at fast_hot rose from 14.6 uVrms to 20.8 uVrms. The figures come from `signoff run signoff/bohea_rail.toml` with the core extracted, and from copies of its psrr deck at sf_cold with and without the xchop instance.

## Cause

At rest the sinks of the nulling pair are off, but the pair's gates float up with the integrator towards vin. Both lvt devices then conducted from fold through Rnulling and backwards through the mirror-side device into mirror: 172 nA at sf_cold, a path from fold to mirror that the continuous regulator does not have.

## Fix

A transmission gate (nfet and pfet 4/0.15) in each nulling drain, open while enable is low. Either half alone would not do: fold sits near 1.3 V and mirror near 0.7 V at sf_cold, where an nfet on vin or a pfet with its well at vin is off. With the gates open, the copy of the psrr deck reads 42.02 dB and vout moves 0.01 mV against the regulator without ldo_chop.
