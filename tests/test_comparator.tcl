# ------------------------------------------------------------------------------
# test_comparator.tcl    comparator trim, offset and timing log readers
# ------------------------------------------------------------------------------

source [file join $::root measure comparator.tcl]

set ::comparator_cases  [file join $::root tests cases]
set ::comparator_folder [file join [pwd] build tests comparator]
file mkdir $::comparator_folder

# A case log of kind, with each {pattern replacement} of edits applied by
# regsub on its lines; returns its path
proc comparator_case {kind name edits} {
    set file [open [file join $::comparator_cases comparator_$kind.txt] r]
    set text [read $file]
    close $file
    foreach {pattern replacement} $edits {
        set count [regsub -line -all $pattern $text $replacement text]
        expect {$count > 0} "pattern '$pattern' found nothing in the $kind case"
    }
    set path [file join $::comparator_folder ${kind}_$name.txt]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

# Figures of a passing reading as a dict
proc comparator_figures {args} {
    lassign [comparator::command $args] code text
    expect {$code == 0} "exit $code: $text"
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc comparator_fails {pattern args} {
    lassign [comparator::command $args] code text
    expect {$code == 1} "exit $code, 1 expected: $text"
    expect {![regexp -line {^\w+ = } $text]} "a figure was printed: $text"
    expect {[string match $pattern $text]} "'$text' does not match '$pattern'"
}

# ==============================================================================
# Trim
# ==============================================================================

test comparator_trim_figures {
    set figures [comparator_figures trim [file join $::comparator_cases comparator_trim.txt]]
    expect {[near [dict get $figures range_min] 50.8 1e-9]}
    expect {[near [dict get $figures step_max] 0.45 1e-9]}
    expect {[dict get $figures steps_same_sign] == 1}
    expect {[near [dict get $figures bit_cm035_p6] 0.45 1e-9]}
}

# 63 at 28.35 mV, so 64 at 29.351 mV is a step of 1.001 mV
test comparator_trim_step_past_limit_either_mode {
    set path [comparator_case trim step_cm035 {{^off_cm035_p64 = .*$} {off_cm035_p64 = 29.3610}}]
    set figures [comparator_figures trim $path]
    expect {[near [dict get $figures step_max] 1.001 1e-9]}
    set path [comparator_case trim step_cm065 {{^off_cm065_m63 = .*$} {off_cm065_m63 = -24.7900}}]
    set figures [comparator_figures trim $path]
    expect {[near [dict get $figures step_max] 0.8 1e-6]}
    set path [comparator_case trim step_cm065_past {{^off_cm065_m63 = .*$} {off_cm065_m63 = -24.5890}}]
    set figures [comparator_figures trim $path]
    expect {[near [dict get $figures step_max] 1.001 1e-6]}
}

# range just under 30 mV at each end, in both orders of the modes
test comparator_trim_range_past_limit {
    set path [comparator_case trim range_up {{^off_cm035_p127 = .*$} {off_cm035_p127 = 30.0090}}]
    expect {[near [dict get [comparator_figures trim $path] range_min] 29.999 1e-9]}
    set path [comparator_case trim range_down {{^off_cm065_m127 = .*$} {off_cm065_m127 = -29.9890}}]
    expect {[near [dict get [comparator_figures trim $path] range_min] 29.999 1e-9]}
}

test comparator_trim_sign_change {
    set path [comparator_case trim sign {{^off_cm065_p2 = .*$} {off_cm065_p2 = 0.3000}}]
    expect {[dict get [comparator_figures trim $path] steps_same_sign] == 0}
}

# Bit 5 stuck at zero: codes 32 to 63 repeat codes 0 to 31.
test comparator_trim_stuck_bit {
    set path [comparator_case trim stuck {
        {^off_cm035_p32 = .*$} {off_cm035_p32 = 0.0100}
        {^off_cm035_p63 = .*$} {off_cm035_p63 = 13.9600}
        {^off_cm035_p64 = .*$} {off_cm035_p64 = 28.8100}
        {^off_cm035_p127 = .*$} {off_cm035_p127 = 42.7600}}]
    set figures [comparator_figures trim $path]
    expect {[dict get $figures steps_same_sign] == 0}
}

test comparator_trim_unbracketed {
    set path [comparator_case trim open {{^bracketed_cm065_m127 = 1$} {bracketed_cm065_m127 = 0}}]
    comparator_fails "*cm065 code -127 does not bracket*" trim $path
}

test comparator_trim_undecided {
    set path [comparator_case trim undecided {{^off_cm035_p4 = } "undecided decision at cm035 p4\noff_cm035_p4 = "}]
    comparator_fails "*undecided at cm035 p4*" trim $path
}

test comparator_trim_missing_garbled_cut {
    set path [comparator_case trim missing {{^off_cm065_p16 = .*\n} {}}]
    comparator_fails "*off_cm065_p16 is missing*" trim $path
    set path [comparator_case trim garbled {{^off_cm035_p8 = .*$} {off_cm035_p8 = 3.6x}}]
    comparator_fails "*off_cm035_p8 '3.6x' is not a number*" trim $path
    set path [comparator_case trim cut {{^Note: Simulation executed.*$} {}}]
    comparator_fails "*stops before ngspice's end line*" trim $path
    comparator_fails "*no file*" trim [file join $::comparator_folder absent.txt]
}

# ==============================================================================
# Offset and trim search
# ==============================================================================

test comparator_offset_picks_smaller_either_side {
    set figures [comparator_figures offset [file join $::comparator_cases comparator_offset.txt]]
    expect {[near [dict get $figures residual] -0.2 1e-9]}
    expect {[dict get $figures code] == 5}
    set path [comparator_case offset high {{^offset_high = .*$} {offset_high = 0.1000}}]
    set figures [comparator_figures offset $path]
    expect {[near [dict get $figures residual] 0.1 1e-9]}
    expect {[dict get $figures code] == 6}
}

test comparator_offset_residual_past_limit {
    set path [comparator_case offset past {{^offset_low = .*$} {offset_low = -1.0010} {^offset_high = .*$} {offset_high = 1.2000}}]
    expect {[near [dict get [comparator_figures offset $path] residual] -1.001 1e-9]}
}

test comparator_offset_search_off_the_end {
    set path [comparator_case offset end {{^search_bracketed = 1$} {search_bracketed = 0}}]
    comparator_fails "*trim search runs off the end*" offset $path
}

test comparator_offset_bad_search {
    set path [comparator_case offset apart {{^code_high = 6$} {code_high = 7}}]
    comparator_fails "*not neighbours*" offset $path
    set path [comparator_case offset straddle {{^offset_low = .*$} {offset_low = 0.0500}}]
    comparator_fails "*do not straddle zero*" offset $path
    set path [comparator_case offset pre {{^bracketed_pre = 1$} {bracketed_pre = 0}}]
    comparator_fails "*pre-trim offset does not bracket*" offset $path
}

test comparator_offset_cut_and_garbled {
    set path [comparator_case offset cut {{^Note: Simulation executed.*$} {}}]
    comparator_fails "*stops before ngspice's end line*" offset $path
    set path [comparator_case offset garbled {{^offset_pre = .*$} {offset_pre = nan}}]
    comparator_fails "*offset_pre 'nan' is not a number*" offset $path
}

test comparator_samples_against_hand {
    set first  [comparator_case offset first {{^offset_pre = .*$} {offset_pre = -1.0000}}]
    set second [comparator_case offset second {{^offset_pre = .*$} {offset_pre = 1.0000} {^offset_low = .*$} {offset_low = -0.4000}}]
    set figures [comparator_figures samples $first $second]
    expect {[near [dict get $figures pre_trim_sigma] [expr {sqrt(2.0)}] 1e-4]}
    expect {[near [dict get $figures pair_sigma_hand] [expr {sqrt(2.0) * 5.856 / sqrt(32.0)}] 1e-4]}
    expect {[near [dict get $figures residual_worst] 0.3 1e-9]}
    comparator_fails "*needs two samples*" samples $first
    set cut [comparator_case offset sample_cut {{^Note: Simulation executed.*$} {}}]
    comparator_fails "*stops before*" samples $first $cut
}

# ==============================================================================
# Decision time
# ==============================================================================

test comparator_timing_worst_either_order {
    set figures [comparator_figures timing [file join $::comparator_cases comparator_timing.txt]]
    expect {[near [dict get $figures decision_worst] 15.5 1e-9]}
    set path [comparator_case timing first {{^decision_cm035_pos = .*$} {decision_cm035_pos = 50.0010}}]
    expect {[near [dict get [comparator_figures timing $path] decision_worst] 50.001 1e-9]}
}

test comparator_timing_failures {
    set path [comparator_case timing negative {{^decision_cm045_neg = .*$} {decision_cm045_neg = -1.0000}}]
    comparator_fails "*must be positive*" timing $path
    set path [comparator_case timing missing {{^decision_cm055_pos = .*\n} {}}]
    comparator_fails "*decision_cm055_pos is missing*" timing $path
    set path [comparator_case timing open {{^bracketed_cm065 = 1$} {bracketed_cm065 = 0}}]
    comparator_fails "*at cm065 does not bracket*" timing $path
    set path [comparator_case timing cut {{^Note: Simulation executed.*$} {}}]
    comparator_fails "*stops before*" timing $path
}
