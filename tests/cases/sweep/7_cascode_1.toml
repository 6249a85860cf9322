# seed 7, cascode 1 (cascode_n_w0p785_l1p355_f2_w3p915_l6p12_f2): drc fail (poly_OFFGRID, npc_OFFGRID, licon_OFFGRID)

[[cascode]]
device = "nfet_01v8"
w_lower = 0.785
l_lower = 1.355
fingers_lower = 2
w_upper = 3.915
l_upper = 6.12
fingers_upper = 2
