# ------------------------------------------------------------------------------
# paint.tcl    Magic painting in microns
# ------------------------------------------------------------------------------

namespace eval paint {
    namespace export rect pin
    variable scale 200
}

proc paint::units {value} {
    variable scale
    set units [expr {round($value * $scale)}]
    if {abs($units - $value * $scale) > 1e-6} {
        error "paint: $value um is off the 0.005 um grid"
    }
    return $units
}

# Magic truncates a value given in um, so 22.205um can land one unit low.
# Pass rounded internal units instead.
proc paint::area {x1 y1 x2 y2} {
    box values [units $x1]i [units $y1]i [units $x2]i [units $y2]i
}

proc paint::rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "paint: empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc paint::pin {name layer x1 y1 x2 y2 {port ""}} {
    area $x1 $y1 $x2 $y2
    label $name c $layer
    if {$port ne ""} {
        port make $port
    }
}
