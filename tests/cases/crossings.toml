# Crossings of the specification's ranges, run outside CI by make crossings

kind = "models"
kit = "sky130"

[models]
no_liberty = "bohea-rail is an analog regulator with no logic, so it has no Liberty view"

[library]
cells = ["ldo_bias", "ldo_filter", "ldo_ea", "ldo_pass", "ldo_chop"]
schematic = "build/netlist/{cell}.spice"

# Corners
[[corner]]
name = "ss_cold_low"
process = "ss"
vdd = 1.6
temp = -40
params = {vref = 1.2}

[[corner]]
name = "fs_cold_low"
process = "fs"
vdd = 1.6
temp = -40
params = {vref = 1.2}

[[corner]]
name = "sf_cold_low"
process = "sf"
vdd = 1.6
temp = -40
params = {vref = 1.2}

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.6
temp = 125
params = {vref = 1.2}

[[corner]]
name = "ff_cold_high"
process = "ff"
vdd = 1.98
temp = -40
params = {vref = 1.2}

[[corner]]
name = "ss_passives_low"
process = "ss"
vdd = 1.6
temp = -40
res = "low"
cap = "low"
params = {vref = 1.2}

[[corner]]
name = "ff_passives_high"
process = "ff"
vdd = 1.98
temp = 125
res = "high"
cap = "high"
params = {vref = 1.2}

[[corner]]
name = "ss_room_low"
process = "ss"
vdd = 1.6
temp = 27
params = {vref = 1.2}

[[corner]]
name = "sf_room_low"
process = "sf"
vdd = 1.6
temp = 27
params = {vref = 1.2}

[[corner]]
name = "ss_hot_low"
process = "ss"
vdd = 1.6
temp = 125
params = {vref = 1.2}

[[corner]]
name = "sf_hot_low"
process = "sf"
vdd = 1.6
temp = 125
params = {vref = 1.2}

[[corner]]
name = "sf_passives_low"
process = "sf"
vdd = 1.6
temp = -40
res = "low"
cap = "low"
params = {vref = 1.2}

[[corner]]
name = "fs_passives_high"
process = "fs"
vdd = 1.98
temp = 125
res = "high"
cap = "high"
params = {vref = 1.2}

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {vref = 1.2}

# Shortest bench of each block
[[bench]]
name = "bias_startup"
deck = "benches/bias_startup.sp"

[[bench]]
name = "ea_noise"
deck = "benches/ea_noise.sp"

[[bench]]
name = "accuracy"
deck = "benches/accuracy.sp"

[[bench]]
name = "loadstep"
deck = "benches/loadstep.sp"

[[bench]]
name = "psrr"
deck = "benches/psrr.sp"

# Design-review cases
[[bench]]
name = "dr1_dr5_headroom"
deck = "tests/cases/dr1_dr5_headroom.sp"

[[bench]]
name = "dr7_precharged_filter"
deck = "tests/cases/dr7_precharged_filter.sp"

[[bench]]
name = "dr7_vin_dip"
deck = "tests/cases/dr7_vin_dip.sp"

[[bench]]
name = "dr8_bias_off"
deck = "tests/cases/dr8_bias_off.sp"

[[bench]]
name = "dr9_vsense_open"
deck = "tests/cases/dr9_vsense_open.sp"

[[bench]]
name = "cr3_clock_stopped_high"
deck = "tests/cases/cr3_clock_stopped_high.sp"

[[bench]]
name = "cr3_clock_stopped_low"
deck = "tests/cases/cr3_clock_stopped_low.sp"

[[bench]]
name = "cr3_clock_absent_start"
deck = "tests/cases/cr3_clock_absent_start.sp"
