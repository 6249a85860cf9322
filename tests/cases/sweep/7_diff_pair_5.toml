# seed 7, diff_pair 5 (pair_n_w3p16_l0p275_f3_abba): drc fail (poly_OFFGRID, npc_OFFGRID, licon_OFFGRID)

[[diff_pair]]
device = "nfet_01v8"
w = 3.16
l = 0.275
fingers = 3
pattern = "ABBA"
