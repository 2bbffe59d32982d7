# ------------------------------------------------------------------------------
# test_mc_levels.tcl    levels Monte Carlo figures, arguments and a short run
# ------------------------------------------------------------------------------

source [file join $::root montecarlo mc_levels.tcl]

set ::mc_levels_script [file join $::root montecarlo mc_levels.tcl]

# Currents of one sample: 100 nA x 2^k with level k scaled by 1 + factor
proc mc_sample {factors} {
    set currents {}
    for {set level 0} {$level <= 8} {incr level} {
        set factor [expr {$level < [llength $factors] ? [lindex $factors $level] : 0.0}]
        set units [expr {$level == 8 ? 256 : 1 << $level}]
        lappend currents [expr {100e-9 * $units * (1 + $factor)}]
    }
    return $currents
}

# ==============================================================================
# Figures
# ==============================================================================

# level 3 at +1 % and -1 %, the others exact: mean 0, sigma sqrt(2) %
test mc_levels_by_hand {
    set samples [dict create 1 [mc_sample {0 0 0 0.01}] 2 [mc_sample {0 0 0 -0.01}]]
    set figures [mc_levels::figures [mc_levels::errors $samples]]
    lassign [dict get $figures 3] mean sigma bound
    expect {[near $mean 0 1e-9] && [near $sigma [expr {sqrt(2.0)}] 1e-9] && [near $bound [expr {3 * sqrt(2.0)}] 1e-9]} "$mean $sigma $bound"
    lassign [dict get $figures 5] mean sigma bound
    expect {[near $bound 0 1e-9]} "level 5: $bound"
    expect {[mc_levels::worst $figures] == 3}
}

# a larger I(0) lowers every ratio: 1 % on I(0) gives 1 / 1.01 - 1
test mc_levels_unit_current {
    set samples [dict create 1 [mc_sample {0.01}] 2 [mc_sample {0.01}]]
    set figures [mc_levels::figures [mc_levels::errors $samples]]
    expect {[near [lindex [dict get $figures 8] 0] [expr {(1 / 1.01 - 1) * 100}] 1e-9]}
}

# the larger spread at level 2, then at level 7, with a tie going low
test mc_levels_worst_orders {
    set early [dict create 1 [mc_sample {0 0 0.02 0 0 0 0 0.01}] 2 [mc_sample {0 0 -0.02 0 0 0 0 -0.01}]]
    expect {[mc_levels::worst [mc_levels::figures [mc_levels::errors $early]]] == 2}
    set late [dict create 1 [mc_sample {0 0 0.01 0 0 0 0 0.02}] 2 [mc_sample {0 0 -0.01 0 0 0 0 -0.02}]]
    expect {[mc_levels::worst [mc_levels::figures [mc_levels::errors $late]]] == 7}
    set tie [dict create 1 [mc_sample {0 0 0.01 0 0 0 0 0.01}] 2 [mc_sample {0 0 -0.01 0 0 0 0 -0.01}]]
    expect {[mc_levels::worst [mc_levels::figures [mc_levels::errors $tie]]] == 2}
}

test mc_levels_short_sample {
    expect_error "*seed 1 has 8 currents, 9 expected*" {mc_levels::errors [dict create 1 [lrange [mc_sample {}] 0 7]]}
}

# ==============================================================================
# Arguments
# ==============================================================================

test mc_levels_check {
    expect {[mc_levels::check 200 2 1 8] eq {}}
    expect {[mc_levels::check 1 8 1 8] eq {}}
    expect {[mc_levels::check 0 2 1 8] eq {{RUNS must be a positive integer, not '0'}}}
    expect {[mc_levels::check ten 2 1 8] eq {{RUNS must be a positive integer, not 'ten'}}}
    expect {[mc_levels::check {} 2 1 8] eq {{RUNS must be a positive integer, not ''}}}
    expect {[mc_levels::check 10 9 1 8] eq {{WORKERS = 9 is more than the 8 cores of this machine}}}
    expect {[mc_levels::check 10 0 1 8] eq {{WORKERS must be a positive integer, not '0'}}}
}

# make mc refuses bad arguments before it extracts or runs anything
test mc_levels_make_refuses {
    set cores [mc_levels::cores]
    foreach {arguments message} [list {RUNS=0} "*RUNS must be a positive integer, not '0'*" \
            {RUNS=many} "*RUNS must be a positive integer, not 'many'*" \
            [list RUNS=2 WORKERS=[expr {$cores + 1}]] "*WORKERS = [expr {$cores + 1}] is more than the $cores cores*"] {
        lassign [run make -C $::root mc {*}$arguments] code output
        expect {$code != 0 && [string match $message $output]} "make mc $arguments: exit $code: $output"
        expect {![string match "*signoff extract*" $output]} "make mc $arguments extracted: $output"
    }
}

test mc_levels_missing_netlist {
    lassign [run tclsh $::mc_levels_script -runs 2 -workers 1 -dac [file join $::root build no_such.spice] \
        -out [file join $::root build tests mc_levels_missing]] code output
    expect {$code == 1 && [string match "*no extracted DAC netlist*" $output]} "exit $code: $output"
}

# ==============================================================================
# Histogram
# ==============================================================================

test mc_plot_draws {
    set folder [file join $::root build tests mc_plot]
    file delete -force $folder
    file mkdir $folder
    set file [open [file join $folder errors.txt] w]
    puts $file "0.1\n-0.2\n0.3\n0.05"
    close $file
    lassign [run [file join $::root build venv bin python] [file join $::root montecarlo mc_plot.py] \
        [file join $folder errors.txt] 4 [file join $folder level.png]] code output
    expect {$code == 0 && [file size [file join $folder level.png]] > 1000} "exit $code: $output"
}

test mc_plot_garbled {
    set folder [file join $::root build tests mc_plot]
    file mkdir $folder
    set file [open [file join $folder garbled.txt] w]
    puts $file "0.1\nnan\n0.3"
    close $file
    lassign [run [file join $::root build venv bin python] [file join $::root montecarlo mc_plot.py] \
        [file join $folder garbled.txt] 4 [file join $folder garbled.png]] code output
    expect {$code != 0 && ![file exists [file join $folder garbled.png]]} "exit $code: $output"
    lassign [run [file join $::root build venv bin python] [file join $::root montecarlo mc_plot.py] \
        [file join $folder absent.txt] 4 [file join $folder absent.png]] code output
    expect {$code != 0} "exit $code: $output"
}

# ==============================================================================
# Two seeds on the extracted DAC
# ==============================================================================

test mc_levels_short_run {
    set folder [file join $::root build tests mc_levels]
    lassign [run tclsh $::mc_levels_script -runs 2 -workers 2 -out $folder] code output
    expect {$code == 0} "exit $code: $output"
    expect {[string match "*worst level   = *" $output] && [file exists [file join $folder worst_level.png]]} $output
    set file [open [file join $folder samples.csv] r]
    set rows [split [string trim [read $file]] \n]
    close $file
    expect {[llength $rows] == 3 && [llength [split [lindex $rows 1] ,]] == 10} "samples.csv: $rows"
}
