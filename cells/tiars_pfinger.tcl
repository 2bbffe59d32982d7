# ------------------------------------------------------------------------------
# tiars_pfinger.tcl    matched-pair pfet_01v8 finger layout generator
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. tcl finger.tcl]

load tiars_pfinger -silent
finger::device p
finger::port_labels {D G S B}
