# the same study on a kit that is not on this machine

[study]
name = "nokit"
seed = 101
corner = "tt"
kit = "nokit"
vdd = 1.8
temp = 25
samples = [1, 50]

[grid]
dies = [3, 3]
tiles = [3, 3]
radius = 1.5
wafers = 1

[monitor]
stages = 5
replicas = 2
settle_periods = 2
periods = 3
tstop_ns = 4
step_ps = 2
leak_w = 2.0
leak_l = 0.15

[mismatch]
scale = 1.0
nfet_01v8 = 6.139
pfet_01v8 = 5.856
pfet_01v8_hvt = 5.500

[model.dl]
wafer_offset = [-4.0]
wafer_sigma = 0.0
die_sigma = 0.0
across = {u = 0.0, v = 0.0, uu = 0.0, uv = 0.0, vv = 0.0}
within = {s = 0.0, t = 0.0, ss = 0.0, st = 0.0, tt = 0.0}
pattern = {P1 = 0.0}

[model.dvthn]
wafer_offset = [0.0]
wafer_sigma = 0.0
die_sigma = 0.0
across = {u = 0.0, v = 0.0, uu = 0.0, uv = 0.0, vv = 0.0}
within = {s = 0.0, t = 0.0, ss = 0.0, st = 0.0, tt = 0.0}
pattern = {P1 = 0.0}

[model.dvthp]
wafer_offset = [0.0]
wafer_sigma = 0.0
die_sigma = 0.0
across = {u = 0.0, v = 0.0, uu = 0.0, uv = 0.0, vv = 0.0}
within = {s = 0.0, t = 0.0, ss = 0.0, st = 0.0, tt = 0.0}
pattern = {P1 = 0.0}

[surface]
dl = [-3.5, 10.5]
dvthn = [-22.0, 52.0]
dvthp = [-56.0, 84.0]
knot = 0.0
margin = [0.9, 5.0, 8.0]
roundtrip = 12

[benches]
fast_site = "low"
slow_site = "low"
mismatch_site = "low"
mismatch_samples = 2
readback_dl_nm = -4.0
readback_dvth_mv = 20.0
jacobian_dl_nm = 1.0
jacobian_dvth_mv = 5.0

[odds]
seeds = 1000

[plan.exhaustive]
wafers = [1]
dies = [[1, 1]]
patterns = ["P1"]

[[site]]
name = "low"
wafer = 1
die = [1, 1]
tile = [0, 1]
pattern = "P1"
