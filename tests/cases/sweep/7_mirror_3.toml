# seed 7, mirror 3 (mirror_p_w1p595_l0p845_f4_r1_3_abba): drc fail (poly_OFFGRID, npc_OFFGRID, licon_OFFGRID)

[[mirror]]
device = "pfet_01v8"
ratio = [1, 3]
w = 1.595
l = 0.845
fingers = 4
pattern = "ABBA"
