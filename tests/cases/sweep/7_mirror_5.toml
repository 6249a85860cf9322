# seed 7, mirror 5 (mirror_n_w3p73_l0p325_f4_r1_2_abab): drc fail (poly_OFFGRID, npc_OFFGRID, licon_OFFGRID)

[[mirror]]
device = "nfet_01v8"
ratio = [1, 2]
w = 3.73
l = 0.325
fingers = 4
pattern = "ABAB"
