# seed 7, nwell_ring 4 (cascode_n_w0p95_l7p05_f3_w2p905_l1p265_f4_nwell): drc fail (poly_OFFGRID, npc_OFFGRID, licon_OFFGRID)

[[nwell_ring]]
ring = 0.52
around = { cascode = { device = "nfet_01v8", w_lower = 0.95, l_lower = 7.05, fingers_lower = 3, w_upper = 2.905, l_upper = 1.265, fingers_upper = 4 } }
