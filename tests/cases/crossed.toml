# Crossed corners, run by hand on the block benches (outside CI): slow and cold at high supply, fast and
# hot at low supply, and each process against its opposite passives. The locked corners are in
# signoff/tomquad.limits.toml.
include = "signoff/tomquad.toml"
name = "tomquad_crossed"

[[corner]]
name = "ss_cold_high"
process = "ss"
vdd = 1.32
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.08
temp = 105
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ss_hot_fast_passives"
process = "ss"
vdd = 1.08
temp = 105
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ss_cold_fast_passives"
process = "ss"
vdd = 1.08
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ff_cold_slow_passives"
process = "ff"
vdd = 1.32
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
