# three samples of seed 1 at tt, every figure inside its row
seed = 1
samples = 3

[runs."amp/tt"]
log = """
gain = 1.0
rin_kohm = 8.0
re_min_ohm = 2500
offset_na = 0.5
bw_mhz = 3.6
"""

[runs."amp/tt_sample_10001"]
log = """
Circuit: * run at tt, 1.8 v, 27 c
gain_1k             =  1.000000e+00
gain_1k             =  9.990000e-01
gain = 1.0
rin_kohm = 8.0
re_min_ohm = 2000
offset_na = 1
bw_mhz = 3.5
"""

[runs."amp/tt_sample_10002"]
log = """
Circuit: * run at tt, 1.8 v, 27 c
gain_1k             =  1.010000e+00
gain_1k             =  1.008000e+00
gain = 1.01
rin_kohm = 9.0
re_min_ohm = 2500
offset_na = 2
bw_mhz = 3.6
"""

[runs."amp/tt_sample_10003"]
log = """
Circuit: * run at tt, 1.8 v, 27 c
gain_1k             =  9.900000e-01
gain_1k             =  9.920000e-01
gain = 0.99
rin_kohm = 7.0
re_min_ohm = 3000
offset_na = 3
bw_mhz = 3.7
"""
