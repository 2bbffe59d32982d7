# ------------------------------------------------------------------------------
# montecarlo.tcl    fixed-seed ngspice runs in seed slices
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. tcl kit.tcl]

namespace eval mc {}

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

# Options "-key value" of a command line over their defaults; an odd count
# or an unknown key is an error
proc mc::options {defaults argv} {
    if {[llength $argv] % 2} {
        error "mc: an option lacks its value"
    }
    set options $defaults
    foreach {key value} $argv {
        if {![dict exists $options $key]} {
            error "mc: unknown option $key"
        }
        dict set options $key $value
    }
    return $options
}

# Options of a sample script's command line, with -runs and -first
# checked as positive integers; a bad line prints to stderr and exits 2
proc mc::seed_options {script usage defaults argv} {
    if {[catch {options $defaults $argv} options]} {
        puts stderr $usage
        exit 2
    }
    foreach name {runs first} {
        set value [dict get $options -$name]
        if {![string is integer -strict $value] || $value < 1} {
            puts stderr "$script: $name must be a positive integer, not '$value'"
            exit 2
        }
    }
    return $options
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

# Lines "sample SEED I1 .. In" with count currents; every seed from first to
# last exactly once. Returns a dict from seed to the list of currents.
proc mc::parse_samples {text first last {count 2}} {
    set samples [dict create]
    foreach line [split $text \n] {
        if {![regexp {^sample\M} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count + 2} {
            error "mc: unparsed sample line '$line'"
        }
        set seed [lindex $fields 1]
        if {![string is integer -strict $seed]} {
            error "mc: unparsed sample line '$line'"
        }
        set currents {}
        foreach current [lrange $fields 2 end] {
            if {![string is double -strict $current] || !($current > 0)} {
                error "mc: bad current in sample line '$line'"
            }
            lappend currents [expr {double($current)}]
        }
        if {[dict exists $samples $seed]} {
            error "mc: seed $seed appears twice"
        }
        dict set samples $seed $currents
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

# ==============================================================================
# Results
# ==============================================================================

# samples.csv under a header row, and summary.txt of the lines, which are
# also printed
proc mc::write_results {out header samples lines} {
    set csv [open [file join $out samples.csv] w]
    puts $csv $header
    dict for {seed values} $samples {
        puts $csv "$seed,[join $values ,]"
    }
    close $csv
    set file [open [file join $out summary.txt] w]
    puts $file [join $lines \n]
    close $file
    puts [join $lines \n]
}

# ==============================================================================
# Runs
# ==============================================================================

# Seeds first..last of a template, one deck and one folder a worker, each
# filled with values and its slice as @FIRST@ and @LAST@. Each log must
# hold a sample line of count currents for every seed of its slice.
# Returns a dict from seed to the list of currents.
proc mc::run {template values first last workers out count {init {}}} {
    set folders {}
    set decks {}
    set slices [slices $first $last $workers]
    set worker 0
    foreach slice $slices {
        lassign $slice from to
        lappend folders [file join $out worker_$worker]
        lappend decks [fill $template [list {*}$values @FIRST@ $from @LAST@ $to]]
        incr worker
    }
    set logs [kit::run_decks $folders $decks $init]

    set samples [dict create]
    foreach log $logs slice $slices {
        lassign $slice from to
        set samples [dict merge $samples [parse_samples $log $from $to $count]]
    }
    return $samples
}
