# Pull-down mirror leakage at 125 C

## What failed

In the first drawing of the smooth pull-down, the deficit mirror Mdp and Mdo was pfet_01v8_lvt. In ea_noise on the schematic (`signoff sim signoff/bohea_rail.toml ea_noise --schematic`) the amplifier's 1/f corner was 121 kHz at fast_hot and 411 kHz at fs_hot against 10 kHz, and its offset -15.8 mV at fs_hot.

## Cause

With no deficit, Mdp's gate sits at vin, so Mdo has no gate drive, but at 125 C the lvt device with 1.4 V across it leaks about 0.1 uA. Mdef turns that into 0.5 V on pulldown, and Mpull sank 2.7 uA at fs_hot and 1.0 uA at fast_hot, with its noise, at rest (exploratory operating points of that bench's schematic deck, not kept).

## Fix

Mdp and Mdo are standard-threshold pfet_01v8. At rest Mpull now carries 2.4 nA at fs_hot and 2.0 nA at fast_hot in the same operating points, and the 1/f corner on the extracted core was 4.6 kHz at fast_hot and 4.0 kHz at fs_hot in the ea_noise bench of that time, which held the gate at 1.2 V. With the gate held at its 5 mA level (Design review of the architecture, finding RV3) it is 6.3 kHz and 4.8 kHz in `signoff run signoff/bohea_rail.toml`. Mdo is 8/1 against Mdp's 1/1, since the narrow diode carries more current per um than the copy.
