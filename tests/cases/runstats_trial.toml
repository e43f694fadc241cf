# Bench CPU against the signoff step's own, at one point (tests/test_runstats.py)
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 27
params = {vddio = 3.3}

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 27
res = "wcs"
cap = "wcs"
params = {vddio = 3.0}

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = 27
res = "bcs"
cap = "bcs"
params = {vddio = 3.6}

[library]
cells = ["crenel_term100"]
layout = "build/gds/{cell}.gds"
schematic = "cdl/{cell}.cdl"
joined = ["iovdd", "iovss", "vdd", "vss"]
parasitics = "rc"

[[bench]]
name = "runstats_sweep"
deck = "tests/cases/runstats_sweep.sp"

[[spec]]
name = "trial_rdiff_ohm"
figure = "runstats_sweep.rdiff_ohm"
unit = "ohm"
min = 85
max = 115
