# one bench with a row of each kind that the Monte Carlo study judges
kind = "analog"
kit = "sky130"

[[bench]]
name = "amp"
deck = "benches/amp.sp"

[[spec]]
name = "gain_mc"
figure = "amp.gain"
min = 0.95
max = 1.05
samples = 3

[[spec]]
name = "rin_mc"
figure = "amp.rin_kohm"
max = 10
unit = "kohm"
samples = 3
stretch = true

[[spec]]
name = "re_min_mc"
figure = "amp.re_min_ohm"
min = 0.001
unit = "ohm"
samples = 3

[[spec]]
name = "offset_sigma"
figure = "amp.offset_na"
max = 10
unit = "nA"
samples = 3
statistic = "sigma"
stretch = true

[[spec]]
name = "bw"
figure = "amp.bw_mhz"
min = 2
unit = "MHz"
