# ------------------------------------------------------------------------------
# kit.tcl    model library of the kit under PDK_ROOT
# ------------------------------------------------------------------------------

namespace eval kit {}

proc kit::library {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "kit: PDK_ROOT is not set"
    }
    set kit [expr {[info exists ::env(PDK)] && $::env(PDK) ne "" ? $::env(PDK) : "sky130A"}]
    set library [file join $::env(PDK_ROOT) $kit libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        error "kit: no model library for kit $kit at $library"
    }
    return $library
}
