# ------------------------------------------------------------------------------
# cut_cases.tcl    writes cut and negated copies of bench logs
# ------------------------------------------------------------------------------
# Each copy starts from a whole log in this folder and is cut inside the
# last digit of one figure, cut before the log's last analysis, stripped of
# ngspice's end line, or given one figure with its sign turned. The copy
# of direct_pass.txt needs direct_cases.tcl to have run first. Run it with
# tclsh from any folder after a change.

set here [file dirname [file normalize [info script]]]
set end_line "Note: Simulation executed from .control section"

#   log                        cut inside        negated
set logs {
    spec_levels_run            i_8               {i_5}
    spec_ideal                 i_8               {i_5}
    drift_run                  i_8_t8            {i_5_t3 i_off_t2}
    worst_compliance_run       compliance_k8     {compliance_k3}
    worst_overhead_run         overhead_off      {overhead_k2}
    worst_settle_run           settle_4to3       {settle_2to3}
    converged_run              floor_pa          {}
    levels_smoke_run           i_off             {i_level5}
    direct_pass                ideal_error_k8    {}
    coupling_ac_extracted      out_iref_loss     {}
    gradient_run               i_bowl_8          {}
}

proc read_case {name} {
    set file [open [file join $::here $name.txt] r]
    set text [read $file]
    close $file
    return $text
}

proc write_case {name text} {
    set file [open [file join $::here $name.txt] w]
    puts -nonewline $file $text
    close $file
}

# The span of the one line "figure = value" in text
proc figure_span {text figure name} {
    set spans [regexp -all -inline -indices -line "^\\s*$figure\\s*=\\s*\\S+" $text]
    if {[llength $spans] != 1} {
        error "$name.txt holds [llength $spans] lines of $figure, 1 expected"
    }
    lindex $spans 0
}

# ==============================================================================
# Copies
# ==============================================================================

foreach {name figure negated} $logs {
    set text [read_case $name]
    if {[string first $end_line $text] < 0} {
        error "$name.txt has no end line to start from"
    }

    # the log up to the last digit of the figure
    lassign [figure_span $text $figure $name] first last
    write_case ${name}_cut_number [string range $text 0 [expr {$last - 1}]]

    # the log up to the line of its last analysis, where it has two
    set starts [regexp -all -inline -indices -line {^Doing analysis} $text]
    if {[llength $starts] >= 2} {
        write_case ${name}_cut_analysis [string range $text 0 [expr {[lindex $starts end 0] - 1}]]
    }

    # every line but the end line
    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne $end_line} {
            lappend lines $line
        }
    }
    write_case ${name}_no_end [join $lines \n]

    foreach target $negated {
        lassign [figure_span $text $target $name] first last
        set line [string range $text $first $last]
        regexp {^(\s*\S+\s*=\s*)(\S+)$} $line -> lead value
        set turned "$lead[format %.10e [expr {-$value}]]"
        write_case ${name}_negative_$target [string replace $text $first $last $turned]
    }
}

# the leakage log without a figure that signoff reads from it
set text [read_case converged_run]
lassign [figure_span $text leakage_hand_error converged_run] first last
write_case converged_run_no_figure [string replace $text $first [expr {$last + 1}] ""]

# signoff's summary of the levels smoke run, cut inside its last figure
set text [read_case levels_smoke_pass]
write_case levels_smoke_pass_cut_number [string range $text 0 [expr {[string first \n $text] - 2}]]
