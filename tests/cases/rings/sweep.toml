# Standalone rings at the least opening and a few just above it, for DRC by signoff/rings.toml.

[[ptap_ring]]
width = 0.63
height = 0.63

[[ptap_ring]]
width = 0.635
height = 0.635

[[ptap_ring]]
width = 0.64
height = 0.64

[[ptap_ring]]
width = 0.65
height = 0.65

[[ptap_ring]]
width = 0.63
height = 3

[[ptap_ring]]
width = 0.63
height = 0.63
ring = 0.5

[[nwell_ring]]
width = 0.63
height = 0.63

[[nwell_ring]]
width = 0.635
height = 0.635

[[nwell_ring]]
width = 0.64
height = 0.64

[[nwell_ring]]
width = 0.65
height = 0.65

[[nwell_ring]]
width = 3
height = 0.63

[[nwell_ring]]
width = 0.63
height = 0.63
ring = 0.5
