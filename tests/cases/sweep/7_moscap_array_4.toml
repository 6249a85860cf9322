# seed 7, moscap_array 4 (moscap_w2p57_l0p455_r1_c4_abba): drc fail (licon.7)

[[moscap_array]]
w = 2.57
l = 0.455
rows = 1
columns = 4
assignment = ["ABBA"]
