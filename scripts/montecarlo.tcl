# ------------------------------------------------------------------------------
# montecarlo.tcl    fixed-seed ngspice runs and unit mismatch figures
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. tcl kit.tcl]

namespace eval mc {
    # Pelgrom coefficient of pfet_01v8 threshold voltage, V um, from the
    # kit's sw_mm_vth0_sky130_fd_pr__pfet_01v8
    variable avt_pfet 5.856e-3

    variable mirror_width  0.5
    variable mirror_length 20.0
    variable sigma_bound   0.63
}

# ==============================================================================
# Decks
# ==============================================================================

proc mc::fill {template values} {
    set file [open $template r]
    set text [read $file]
    close $file
    set text [string map $values $text]
    if {[regexp {@[A-Z]+@} $text token]} {
        error "mc: $template leaves $token unfilled"
    }
    return $text
}

# Seeds first..last split into one contiguous slice for each worker
proc mc::slices {first last workers} {
    if {![string is integer -strict $workers] || $workers < 1} {
        error "mc: worker count must be a positive integer, not '$workers'"
    }
    set count [expr {$last - $first + 1}]
    if {$count < 1} {
        error "mc: no seeds from $first to $last"
    }
    set workers [expr {min($workers, $count)}]
    set slices {}
    set start $first
    for {set worker 0} {$worker < $workers} {incr worker} {
        set size [expr {$count / $workers + ($worker < $count % $workers ? 1 : 0)}]
        lappend slices [list $start [expr {$start + $size - 1}]]
        incr start $size
    }
    return $slices
}

# ==============================================================================
# Parsing
# ==============================================================================

# Lines "sample SEED I1 I2"; every seed from first to last exactly once
proc mc::parse_samples {text first last} {
    set samples [dict create]
    foreach line [split $text \n] {
        if {![regexp {^sample\M} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "mc: unparsed sample line '$line'"
        }
        lassign $fields word seed first_current second_current
        if {![string is integer -strict $seed]} {
            error "mc: unparsed sample line '$line'"
        }
        foreach current [list $first_current $second_current] {
            if {![string is double -strict $current] || !($current > 0)} {
                error "mc: bad current in sample line '$line'"
            }
        }
        if {[dict exists $samples $seed]} {
            error "mc: seed $seed appears twice"
        }
        dict set samples $seed [list [expr {double($first_current)}] [expr {double($second_current)}]]
    }
    for {set seed $first} {$seed <= $last} {incr seed} {
        if {![dict exists $samples $seed]} {
            error "mc: seed $seed has no sample"
        }
    }
    if {[dict size $samples] != $last - $first + 1} {
        error "mc: samples outside seeds $first to $last"
    }
    return $samples
}

proc mc::parse_gmid {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^gmid\M} $line]} {
            set fields [regexp -all -inline {\S+} $line]
            set value [lindex $fields 1]
            if {[llength $fields] != 2 || ![string is double -strict $value] || !($value > 0)} {
                error "mc: unparsed gm/Id line '$line'"
            }
            lappend found [expr {double($value)}]
        }
    }
    if {[llength $found] != 1} {
        error "mc: expected one gm/Id line, found [llength $found]"
    }
    return [lindex $found 0]
}

# ==============================================================================
# Figures
# ==============================================================================

proc mc::mean_sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "mc: need two values or more, got $count"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}

# sigma_u in %: the ratio of two units spreads by sqrt(2) sigma_u
proc mc::sigma_u {samples} {
    set ratios {}
    dict for {seed currents} $samples {
        lassign $currents first second
        lappend ratios [expr {$first / $second}]
    }
    lassign [mean_sigma $ratios] mean sigma
    return [expr {100.0 * $sigma / $mean / sqrt(2.0)}]
}

# Hand figure in %: gm/Id times the stack's threshold spread. Each device of
# the series pair carries half the gate drive, so the stack sees the mean of
# the two thresholds.
proc mc::hand_sigma {gmid} {
    variable avt_pfet
    variable mirror_width
    variable mirror_length
    if {!($gmid > 0)} {
        error "mc: gm/Id must be positive, not '$gmid'"
    }
    set device [expr {$avt_pfet / sqrt($mirror_width * $mirror_length)}]
    set stack [expr {sqrt(2.0 * $device ** 2) / 2.0}]
    return [expr {100.0 * $gmid * $stack}]
}

proc mc::verdict {sigma} {
    variable sigma_bound
    if {![string is double -strict $sigma] || $sigma < 0} {
        error "mc: bad sigma '$sigma'"
    }
    expr {$sigma <= $sigma_bound ? "met" : "missed"}
}
