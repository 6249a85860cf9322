# zout samples of seed 5 at tt, figure lines of each run.log, from
#   signoff sim signoff/zc_cdta.toml zout --corner tt --samples 3 --seed 5 --out build/try_mc
# on commit e62342a, with its spec/values.csv. The other lines of each log are left out.
seed = 5
samples = 3
values_csv = '''
row,where,value,unit,netlist
rout_z,tt,295.267,Mohm,schematic
z_offset_sigma,"tt, sigma of 3 samples",130.81265774252634,nA,schematic
'''

[runs."zout/tt_sample_50001"]
log = """
Circuit: * run at tt, 1.8 v, 27 c
iz_1k               =  3.296458e-09
rout_z_mohm = 303.356
iz_dc_na = 94.7312
"""

[runs."zout/tt_sample_50002"]
log = """
Circuit: * run at tt, 1.8 v, 27 c
iz_1k               =  3.108217e-09
rout_z_mohm = 321.728
iz_dc_na = -14.4113
"""

[runs."zout/tt_sample_50003"]
log = """
Circuit: * run at tt, 1.8 v, 27 c
iz_1k               =  3.911763e-09
rout_z_mohm = 255.639
iz_dc_na = -165.757
"""
