# ------------------------------------------------------------------------------
# tiars_unit_dummy.tcl    dummy unit layout generator
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. tcl unit_site.tcl]

load tiars_unit_dummy -silent
unit_site::devices
unit_site::wiring
unit_site::tie_off
unit_site::port_labels {VDD}
