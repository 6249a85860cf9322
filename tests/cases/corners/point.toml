# the run.log of one grid point, filled in by each test
log = """
Circuit: * run at {process}, {vdd} v, {temp} c
bandwidth_hz        =  3.600000e+06
bw_mhz = {bw}
peak_db = {peak}
"""
