# ------------------------------------------------------------------------------
# tiars_pfinger_dummy.tcl    matched-pair pfet_01v8 dummy finger generator
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. tcl finger.tcl]

load tiars_pfinger_dummy -silent
finger::device p
finger::tie_off
finger::port_labels {B}
