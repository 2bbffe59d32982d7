# ------------------------------------------------------------------------------
# tiars_nfinger.tcl    matched-pair nfet_01v8 finger layout generator
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. tcl finger.tcl]

load tiars_nfinger -silent
finger::device n
finger::port_labels {D G S B}
