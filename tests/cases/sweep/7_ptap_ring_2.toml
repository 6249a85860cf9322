# seed 7, ptap_ring 2 (pair_p_w4p1_l0p58_f1_abba_ptap): drc fail (licon_OFFGRID, li_OFFGRID, ct_OFFGRID)

[[ptap_ring]]
ring = 0.865
around = { diff_pair = { device = "pfet_01v8", w = 4.1, l = 0.58, fingers = 1, pattern = "ABBA" } }
