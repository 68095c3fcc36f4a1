include = "signoff/olive_loop.toml"

# crossings of the supply and temperature ranges, and process mixes that the locked corners leave out
# run once by make crossings, outside CI, which runs only signoff/*.toml

# slow and cold at high supply
[[corner]]
name = "ss_cold_hv"
process = "ss"
vdd = 1.32
temp = -20
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vddd = 1.32}

# fast and hot at low supply
[[corner]]
name = "ff_hot_lv"
process = "ff"
vdd = 1.08
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vddd = 1.08}

# shortest non-overlap, fastest comparator
[[corner]]
name = "ff_cold_hv"
process = "ff"
vdd = 1.32
temp = -20
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vddd = 1.32}

# slow nmos with fast pmos, and the reverse, for the transmission gates and the clock logic
[[corner]]
name = "sf_cold"
process = "sf"
vdd = 1.08
temp = -20
params = {vddd = 1.08}

[[corner]]
name = "fs_cold"
process = "fs"
vdd = 1.08
temp = -20
params = {vddd = 1.08}

# passives against the transistors
[[corner]]
name = "ss_cold_bcs"
process = "ss"
vdd = 1.08
temp = -20
res = "bcs"
cap = "bcs"
hbt = "wcs"
params = {vddd = 1.08}

[[corner]]
name = "ff_hot_wcs"
process = "ff"
vdd = 1.32
temp = 85
res = "wcs"
cap = "wcs"
hbt = "bcs"
params = {vddd = 1.32}
