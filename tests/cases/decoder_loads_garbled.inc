* decoder_loads_garbled, G8 with two decimal points
.param load_g0 = 287f
.param load_g1 = 322f
.param load_g2 = 333f
.param load_g3 = 352f
.param load_g4 = 385f
.param load_g5 = 449f
.param load_g6 = 578f
.param load_g7 = 835f
.param load_g8 = 1.3.35p
