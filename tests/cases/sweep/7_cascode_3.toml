# seed 7, cascode 3 (cascode_n_w2p85_l0p48_f1_w1p31_l0p165_f1): drc fail (poly_OFFGRID, npc_OFFGRID, licon_OFFGRID)

[[cascode]]
device = "nfet_01v8"
w_lower = 2.85
l_lower = 0.48
fingers_lower = 1
w_upper = 1.31
l_upper = 0.165
fingers_upper = 1
