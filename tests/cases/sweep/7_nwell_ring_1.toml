# seed 7, nwell_ring 1 (pair_n_w4p61_l5p725_f4_abba_baab_nwell): drc fail (poly_OFFGRID, npc_OFFGRID, licon_OFFGRID, li_OFFGRID, ct_OFFGRID)

[[nwell_ring]]
width = 47.115
height = 18.325
ring = 0.315
around = { diff_pair = { device = "nfet_01v8", w = 4.61, l = 5.725, fingers = 4, pattern = "ABBA/BAAB" } }
