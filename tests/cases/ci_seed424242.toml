# the CI study with a fresh seed and no written span, whose seed plants a site past the CI study's
# written dvthp span less its margin
# CI study. Planted values are in nm for dl and in mV for the thresholds, set with the odds study
# (oblate-wafer odds ci).

[study]
name = "ci_seed424242"
seed = 424242
corner = "tt"
kit = "sky130A"
vdd = 1.8
temp = 25
samples = [50, 200]

[grid]
dies = [17, 17]
tiles = [6, 6]
radius = 8.5
wafers = 2

[monitor]
stages = 11
replicas = 8
settle_periods = 1
periods = 1
tstop_ns = 4
step_ps = 2
leak_w = 2.0
leak_l = 0.15

# Pelgrom coefficients in mV um, read off the kit's mismatch cards at the 2 by 0.15 um leakage device.
# The study plants half of them: at the kit's own, a site's monitor noise needs across-wafer terms that
# pass the ring's frequency peak near dl = -7 nm before every recovery gate reaches 90% odds.
[mismatch]
scale = 0.5
nfet_01v8 = 6.139
pfet_01v8 = 5.856
pfet_01v8_hvt = 5.500

[model.dl]
wafer_offset = [0.0, 2.0]
wafer_sigma = 0.0
die_sigma = 0.31
across = {u = 3.6, v = 1.6, uu = 4.0, uv = -5.0, vv = 4.0}
within = {s = 0.0, t = 0.0, ss = 0.0, st = 0.0, tt = 0.0}
pattern = {P1 = 0.0, P2 = 0.5}

[model.dvthn]
wafer_offset = [0.0, 0.0]
wafer_sigma = 0.0
die_sigma = 1.65
across = {u = 18.0, v = 8.0, uu = 20.0, uv = -25.0, vv = 20.0}
within = {s = 0.0, t = 0.0, ss = 0.0, st = 0.0, tt = 0.0}
pattern = {P1 = 0.0, P2 = 4.0}

[model.dvthp]
wafer_offset = [0.0, 0.0]
wafer_sigma = 0.0
die_sigma = 2.62
across = {u = 32.0, v = 14.0, uu = 36.0, uv = 45.0, vv = -36.0}
within = {s = 0.0, t = 0.0, ss = 0.0, st = 0.0, tt = 0.0}
pattern = {P1 = 0.0, P2 = -3.0}

# forward surface of the monitor figures, in two pieces that meet at the knot; no span is written,
# so it is derived from the sites' own figures
[surface]
knot = 0.0
margin = [0.9, 5.0, 8.0]
roundtrip = 12

[benches]
fast_site = "fast"
slow_site = "slow"
mismatch_site = "centre"
mismatch_samples = 60
readback_dl_nm = 3.0
readback_dvth_mv = 20.0
jacobian_dl_nm = 1.0
jacobian_dvth_mv = 5.0

[odds]
seeds = 1000

[plan.checkerboard]
wafers = [1]
tiles = 1
patterns = ["P1", "P2"]

[plan.edge]
wafers = [1, 2]
dies = 50
tiles = 1
patterns = ["P1", "P2"]
power = 1.0

[[site]]
name = "fast"
wafer = 1
die = [5, 3]
tile = [2, 3]
pattern = "P1"

[[site]]
name = "slow"
wafer = 1
die = [15, 10]
tile = [3, 2]
pattern = "P2"

[[site]]
name = "centre"
wafer = 1
die = [8, 8]
tile = [2, 2]
pattern = "P1"
