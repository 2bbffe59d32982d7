* ------------------------------------------------------------------------------
* tiars_pair_n.spice    nfet test pair schematic
* ------------------------------------------------------------------------------
* Four fingers of A and four of B, with a dummy finger at each end.

.subckt tiars_pair_n GA GB DA DB SA SB VSS
XA1  DA GA SA VSS tiars_nfinger
XA2  DA GA SA VSS tiars_nfinger
XA3  DA GA SA VSS tiars_nfinger
XA4  DA GA SA VSS tiars_nfinger
XB1  DB GB SB VSS tiars_nfinger
XB2  DB GB SB VSS tiars_nfinger
XB3  DB GB SB VSS tiars_nfinger
XB4  DB GB SB VSS tiars_nfinger
XD1  VSS tiars_nfinger_dummy
XD2  VSS tiars_nfinger_dummy
.ends
