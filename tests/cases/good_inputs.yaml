resolution: 8
swing_vpp: 2.0
load_pf: 2.0
corners: [tt, ss, ff]
form: short
