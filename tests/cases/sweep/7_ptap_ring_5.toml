# seed 7, ptap_ring 5 (cascode_p_w0p92_l6p295_f4_w0p52_l3p395_f2_ptap): drc fail (poly_OFFGRID, npc_OFFGRID, licon_OFFGRID, li_OFFGRID, ct_OFFGRID)

[[ptap_ring]]
width = 44.905
height = 7.96
ring = 0.655
around = { cascode = { device = "pfet_01v8", w_lower = 0.92, l_lower = 6.295, fingers_lower = 4, w_upper = 0.52, l_upper = 3.395, fingers_upper = 2 } }
