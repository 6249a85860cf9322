# run.log texts for the reader, each as ngspice prints it

meas_and_echo = """
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 21
iz_1k               =  3.108217e-09
peak_db             =  2.070526e+00 at=  2.511886e+06
rout_z_mohm = 321.728
IZ_DC_NA = -14.4113
ac1.gain_p = 0.999
"""

# an echo of an undefined vector prints nothing after the sign
empty = """
gain_p =
bw_p_mhz = 3.5
"""

nan = """
gain_p = nan
bw_p_mhz = 3.5
"""

failed_measure = """
meas ac bandwidth_hz when relative_db=-3 fall=1 failed!
bw_p_mhz = 3.5
"""

ngspice_error = """
Error: no such vector ratio_real
gain_p = 1.0
"""

aborted = """
gain_p = 1.0
doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-21: trouble with node "x1.y"
"""

# ngspice goes on after an undefined parameter and prints figures that mean nothing
undefined_parameter = """
Undefined parameter [vddx]
gain_p = 1.0
bw_p_mhz = 3.5
"""
