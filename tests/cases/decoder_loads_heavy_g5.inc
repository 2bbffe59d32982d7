* decoder_loads_heavy_g5, G5 at 2 pF and every other line at 300 fF
.param load_g0 = 300f
.param load_g1 = 300f
.param load_g2 = 300f
.param load_g3 = 300f
.param load_g4 = 300f
.param load_g5 = 2p
.param load_g6 = 300f
.param load_g7 = 300f
.param load_g8 = 300f
