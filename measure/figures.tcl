# ------------------------------------------------------------------------------
# figures.tcl    bench figures and hand-figure agreement
# ------------------------------------------------------------------------------

namespace eval figures {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc figures::config {} {
    variable root
    if {[info exists ::env(TIARS_SIGNOFF_CONFIG)] && $::env(TIARS_SIGNOFF_CONFIG) ne ""} {
        return $::env(TIARS_SIGNOFF_CONFIG)
    }
    return [file join $root signoff idac.toml]
}

# ==============================================================================
# Simulation
# ==============================================================================

# One bench at one corner on the extracted cells, nominal devices only
proc figures::simulate {bench corner args} {
    variable root
    set here [pwd]
    cd $root
    set code [catch {exec signoff sim [config] $bench --corner $corner --samples 0 {*}$args 2>@1} output]
    cd $here
    if {$code} {
        error "figures: signoff sim of $bench at $corner failed: [string range $output 0 600]"
    }
    return [parse $output $bench $corner]
}

# ==============================================================================
# Parsing
# ==============================================================================

# The line "BENCH CORNER: name=value, ..." as a dict. Lines for other
# corners or with extra conditions (at vdd=...) are not this one.
proc figures::parse {text bench corner} {
    set found {}
    foreach line [split $text \n] {
        if {[string first "$bench $corner: " $line] == 0} {
            lappend found [string range $line [string length "$bench $corner: "] end]
        }
    }
    if {[llength $found] == 0} {
        error "figures: no figures for $bench at $corner"
    }
    if {[llength $found] > 1} {
        error "figures: $bench at $corner printed twice"
    }

    set figures [dict create]
    foreach item [split [lindex $found 0] ,] {
        set item [string trim $item]
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $item -> name value]
                || ![string is double -strict $value]
                || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "figures: unparsed figure '$item' from $bench at $corner"
        }
        if {[dict exists $figures $name]} {
            error "figures: $name printed twice by $bench at $corner"
        }
        dict set figures $name $value
    }
    return $figures
}

proc figures::get {figures name} {
    if {![dict exists $figures $name]} {
        error "figures: no figure $name"
    }
    return [dict get $figures $name]
}

# ==============================================================================
# Agreement
# ==============================================================================

# True when value lies within the relative tolerance of a nonzero expected figure
proc figures::agree {value expected tolerance} {
    foreach number [list $value $expected $tolerance] {
        if {![string is double -strict $number]} {
            error "figures: '$number' is not a number"
        }
    }
    if {$expected == 0} {
        error "figures: no relative agreement with zero"
    }
    if {$tolerance <= 0} {
        error "figures: tolerance must be positive, not $tolerance"
    }
    expr {abs($value / double($expected) - 1) <= $tolerance}
}
