# ------------------------------------------------------------------------------
# tiars_nfinger_dummy.tcl    matched-pair nfet_01v8 dummy finger generator
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. tcl finger.tcl]

load tiars_nfinger_dummy -silent
finger::device n
finger::tie_off
finger::port_labels {B}
