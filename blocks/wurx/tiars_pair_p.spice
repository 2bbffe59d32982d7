* ------------------------------------------------------------------------------
* tiars_pair_p.spice    pfet test pair schematic
* ------------------------------------------------------------------------------
* Two rows of two fingers of A and two of B, with a dummy finger at each
* end of each row.

.subckt tiars_pair_p GA GB DA DB SA SB VDD
XA1  DA GA SA VDD tiars_pfinger
XA2  DA GA SA VDD tiars_pfinger
XA3  DA GA SA VDD tiars_pfinger
XA4  DA GA SA VDD tiars_pfinger
XB1  DB GB SB VDD tiars_pfinger
XB2  DB GB SB VDD tiars_pfinger
XB3  DB GB SB VDD tiars_pfinger
XB4  DB GB SB VDD tiars_pfinger
XD1  VDD tiars_pfinger_dummy
XD2  VDD tiars_pfinger_dummy
XD3  VDD tiars_pfinger_dummy
XD4  VDD tiars_pfinger_dummy
.ends
