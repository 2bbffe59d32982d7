* decoder_loads_no_unit, G8 written without its fF, so read as 1335 F
.param load_g0 = 287f
.param load_g1 = 322f
.param load_g2 = 333f
.param load_g3 = 352f
.param load_g4 = 385f
.param load_g5 = 449f
.param load_g6 = 578f
.param load_g7 = 835f
.param load_g8 = 1335
