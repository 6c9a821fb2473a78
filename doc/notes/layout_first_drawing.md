# First drawing of the core

Five failures met while drawing ldo_ea and ldo_bias and putting them under the rows. Each was seen in a `make layouts`, `signoff extract` or `signoff run` of the cell as it was then, and is mended in the scripts and configurations now committed.

## Devices drawn at the origin

What failed: devices meant for different places landed on top of each other.
Cause: the kit's generators reset the box and draw at the cell's origin, whatever box was set before.
Fix: both scripts draw the plan at an offset that keeps the origin clear, draw each device at the origin, move it into place, and move the finished cell back to the origin.

## Resistor implant lost in the GDS

What failed: a GDS of ldo_bias written at the end of the script, after its own DRC pass, had no RPM layer (86/20) on R1.
Cause: after `drc style drc(full)`, `gds write` left out the resistor's RPM layer.
Fix: the script writes the .mag and the GDS before it loads the full DRC style for its own count.

## Boundary from the guard rings

What failed: ldo_ea's area figure was larger than its drawing.
Cause: the kit's guard-ring code leaves a FIXED_BBOX property on the cell, which becomes its boundary in the GDS.
Fix: ldo_ea's script clears the property before it saves.

## Latch-up spacing in the nfet blocks

What failed: Magic's full rules reported LU.2, n-diffusion more than 15 um from a p-tap, inside ldo_ea's nfet blocks.
Cause: the pair's fingers are 25 um wide and the substrate ring lay only around each whole block.
Fix: strips of p-tap, contacted in local interconnect, run across both nfet blocks between their rows.

## Pass device with no layout in ldo_ea's configuration

What failed: the first signoff/ldo_ea.toml listed ldo_pass as a cell with no layout, to load gate and vbn as in the regulator, and `signoff run` failed ea_flicker_corner with "ldo_pass has no layout yet", though the figure was met.
Cause: a row of an analog configuration must run on the layouts of every cell that the configuration lists.
Fix: the configuration lists only ldo_ea and ldo_bias, and takes ldo_pass's schematic netlist through `[spice] include`, as a load.
