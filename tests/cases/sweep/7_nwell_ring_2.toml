# seed 7, nwell_ring 2 (mirror_n_w2p46_l0p625_f3_r1_2_abab_nwell): drc fail (poly_OFFGRID, npc_OFFGRID, licon_OFFGRID, li_OFFGRID, ct_OFFGRID)

[[nwell_ring]]
width = 22.07
height = 6.36
ring = 0.595
around = { mirror = { device = "nfet_01v8", ratio = [1, 2], w = 2.46, l = 0.625, fingers = 3, pattern = "ABAB" } }
