# seed 7, ptap_ring 3 (mirror_p_w1p28_l1p865_f3_r1_2_abab_ptap): drc fail (poly_OFFGRID, npc_OFFGRID, licon_OFFGRID, li_OFFGRID, ct_OFFGRID)

[[ptap_ring]]
width = 46.745
height = 5.97
ring = 0.845
around = { mirror = { device = "pfet_01v8", ratio = [1, 2], w = 1.28, l = 1.865, fingers = 3, pattern = "ABAB" } }
