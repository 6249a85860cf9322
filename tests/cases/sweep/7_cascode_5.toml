# seed 7, cascode 5 (cascode_n_w0p86_l6p03_f1_w1p39_l0p585_f2): drc fail (poly_OFFGRID, npc_OFFGRID, licon_OFFGRID)

[[cascode]]
device = "nfet_01v8"
w_lower = 0.86
l_lower = 6.03
fingers_lower = 1
w_upper = 1.39
l_upper = 0.585
fingers_upper = 2
