# seed 7, mirror 1 (mirror_n_w1p495_l2p495_f4_r1_1_abba): drc fail (poly_OFFGRID, npc_OFFGRID, licon_OFFGRID)

[[mirror]]
device = "nfet_01v8"
ratio = [1, 1]
w = 1.495
l = 2.495
fingers = 4
pattern = "ABBA"
