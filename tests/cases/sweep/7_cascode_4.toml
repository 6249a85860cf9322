# seed 7, cascode 4 (cascode_n_w0p775_l2p455_f2_w4p77_l1_f1): drc fail (poly_OFFGRID, npc_OFFGRID, licon_OFFGRID)

[[cascode]]
device = "nfet_01v8"
w_lower = 0.775
l_lower = 2.455
fingers_lower = 2
w_upper = 4.77
l_upper = 1.0
fingers_upper = 1
