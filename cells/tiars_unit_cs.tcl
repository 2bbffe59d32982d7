# ------------------------------------------------------------------------------
# tiars_unit_cs.tcl    unit current source layout generator
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. tcl unit_site.tcl]

load tiars_unit_cs -silent
unit_site::devices
unit_site::wiring
unit_site::inner_labels
unit_site::port_labels {VDD VBP VBC G OUT}
