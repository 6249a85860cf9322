# seed 7, nwell_ring 5 (mirror_n_w2p125_l0p17_f2_r1_3_abab_nwell): drc fail (licon_OFFGRID, li_OFFGRID, ct_OFFGRID)

[[nwell_ring]]
width = 8.045
height = 7.275
ring = 0.655
around = { mirror = { device = "nfet_01v8", ratio = [1, 3], w = 2.125, l = 0.17, fingers = 2, pattern = "ABAB" } }
