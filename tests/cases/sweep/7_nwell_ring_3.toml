# seed 7, nwell_ring 3 (pair_n_w1p76_l1p02_f4_abba_nwell): drc fail (licon_OFFGRID, li_OFFGRID, ct_OFFGRID)

[[nwell_ring]]
width = 16.505
height = 8.865
ring = 0.755
around = { diff_pair = { device = "nfet_01v8", w = 1.76, l = 1.02, fingers = 4, pattern = "ABBA" } }
