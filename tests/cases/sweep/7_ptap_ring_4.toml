# seed 7, ptap_ring 4 (mirror_p_w3p43_l1p8_f3_r1_4_abba_ptap): drc fail (licon_OFFGRID, li_OFFGRID, ct_OFFGRID)

[[ptap_ring]]
width = 70.365
height = 7.155
ring = 0.595
around = { mirror = { device = "pfet_01v8", ratio = [1, 4], w = 3.43, l = 1.8, fingers = 3, pattern = "ABBA" } }
