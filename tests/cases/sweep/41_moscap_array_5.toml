# seed 41, moscap_array 5 (moscap_w4p325_l1p16_r1_c6_aabbaa): drc fail (licon.7)

[[moscap_array]]
w = 4.325
l = 1.16
rows = 1
columns = 6
assignment = ["AABBAA"]
