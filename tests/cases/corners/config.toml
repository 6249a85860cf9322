# one bench with a binding and a stretch row, a sample row the corner study leaves to the Monte Carlo,
# and a row whose bench the configuration lacks
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[bench]]
name = "amp"
deck = "benches/amp.sp"

[[spec]]
name = "bw"
figure = "amp.bw_mhz"
min = 2
unit = "MHz"

[[spec]]
name = "peaking"
figure = "amp.peak_db"
max = 3
unit = "dB"
stretch = true

[[spec]]
name = "bw_mc"
figure = "amp.bw_mhz"
min = 2.5
samples = 3

[[spec]]
name = "supply_current"
figure = "supply.idd_ua"
max = 12
unit = "uA"
