# ------------------------------------------------------------------------------
# test_gate_study.tcl    gate leakage and delay study: readers, picks, hand checks
# ------------------------------------------------------------------------------

source [file join $::root studies gates gate_leakage.tcl]

set ::gs_cases [file join $::root tests cases]

# A fresh folder in build/tests for the study's decks and logs, with one
# ngspice thread; the study is pointed at it
proc gs_folder {name} {
    set folder [file join $::root build tests gate_study_$name]
    file delete -force $folder
    file mkdir $folder
    gate_study::write [file join $folder .spiceinit] "set num_threads=1\n"
    set gate_study::folder $folder
    return $folder
}

# The figures of committed log cases read as the study reads them, each case
# copied in as DECK.log; returns {logs failures}
proc gs_read {name cases} {
    set folder [gs_folder $name]
    set decks {}
    dict for {deck case} $cases {
        file copy [file join $::gs_cases gate_study_$case.txt] [file join $folder $deck.log]
        lappend decks $deck.sp
    }
    set failures {}
    set logs [gate_study::read_logs $decks failures]
    list $logs $failures
}

# One failure, matching pattern
proc gs_refused {failures pattern} {
    expect {[llength $failures] >= 1} "no failure"
    expect {[lsearch -glob $failures $pattern] >= 0} "no failure matches '$pattern': $failures"
}

# Decks of one candidate at one corner run for real; returns the logs
proc gs_simulate {name candidate kinds corner} {
    set folder [gs_folder $name]
    gate_study::write [file join $folder gates_$candidate.spice] [gate_study::gates $candidate]
    set decks {}
    foreach kind $kinds {
        set deck ${kind}_${candidate}_$corner.sp
        gate_study::write [file join $folder $deck] [gate_study::$kind $candidate $corner]
        lappend decks $deck
    }
    set failures [gate_study::run_decks $decks]
    set logs [gate_study::read_logs $decks failures]
    expect {[llength $failures] == 0} "study runs failed: $failures"
    return $logs
}

# ==============================================================================
# Readers
# ==============================================================================

test gate_study_reads_log {
    lassign [gs_read good {leakage_c2_ff125 leakage_good}] logs failures
    expect {[llength $failures] == 0} $failures
    set figures [dict get $logs leakage_c2_ff125]
    expect {[dict size $figures] == 10}
    expect {[near [dict get $figures sinv_1] 0.7205 1e-9]}
    expect {[near [dict get $figures snor2_11] 0.07135 1e-9]}
}

test gate_study_missing_log_fails {
    set failures {}
    set figures [gate_study::read_figures [file join $::gs_cases gate_study_nofile.txt] [gate_study::names leakage] failures]
    expect {[dict size $figures] == 0}
    gs_refused $failures "no file *gate_study_nofile.txt"
}

test gate_study_garbled_figure_fails {
    lassign [gs_read garbled {leakage_c2_ff125 leakage_garbled}] logs failures
    gs_refused $failures "*snand2_01 '1.508000e-0x' is not a number"
}

test gate_study_short_log_fails {
    lassign [gs_read short {leakage_c2_ff125 leakage_short}] logs failures
    gs_refused $failures "*lacks the figure snor2_11"
}

test gate_study_fallback_fails {
    lassign [gs_read fallback {leakage_c2_ff125 leakage_fallback}] logs failures
    gs_refused $failures "*Transient op started*"
}

test gate_study_disagreeing_repeat_fails {
    lassign [gs_read twice {leakage_c2_ff125 leakage_twice}] logs failures
    gs_refused $failures "*prints snand2_00 twice*"
}

test gate_study_error_line_fails {
    lassign [gs_read error {leakage_c2_ff125 leakage_error}] logs failures
    gs_refused $failures "*Error: vector snor2_11 not found"
}

test gate_study_negative_current_fails {
    lassign [gs_read negative {leakage_c2_ff125 leakage_negative}] logs failures
    gs_refused $failures "*supply current snor2_11 = -0.07135 is not positive"
}

# line A settled within 1 mV of each rail before its edges
test gate_study_settled_inside {
    lassign [gs_read inside {delay_c2_tt27 delay_inside}] logs failures
    expect {[llength $failures] == 0} $failures
}

test gate_study_unsettled_low_fails {
    lassign [gs_read low {delay_c2_tt27 delay_past_low}] logs failures
    gs_refused $failures "*line A at 0.00101 V and 1.799 V before the edges, not settled"
}

test gate_study_unsettled_low_negative_fails {
    lassign [gs_read negative_low {delay_c2_tt27 delay_past_low_negative}] logs failures
    gs_refused $failures "*line A at -0.00101 V*not settled"
}

test gate_study_unsettled_high_fails {
    lassign [gs_read high {delay_c2_tt27 delay_past_high}] logs failures
    gs_refused $failures "*not settled"
}

# A deck ngspice cannot read gives a failure and no figures.
test gate_study_broken_deck_fails {
    set folder [gs_folder broken]
    gate_study::write [file join $folder leakage_c2_tt27.sp] "* broken deck\n.include nofile.spice\n.control\nop\nquit\n.endc\n.end\n"
    set failures [gate_study::run_decks leakage_c2_tt27.sp]
    set logs [gate_study::read_logs leakage_c2_tt27.sp failures]
    expect {[llength $failures] >= 1} "no failure"
    expect {[dict size [dict get $logs leakage_c2_tt27]] == 0}
}

# ==============================================================================
# Picks
# ==============================================================================

test gate_study_largest_both_orders {
    expect {[gate_study::largest {1.0 3.0} 0 1] == 1}
    expect {[gate_study::largest {3.0 1.0} 0 1] == 0}
    expect {[gate_study::largest {2.0 2.0} 0 1] == 0} "a tie picks the first"
    expect {[gate_study::largest {9.0 1.0 2.0 5.0} 1 2] == 2} "a value outside the range was picked"
}

# overhead = reference + the worst of EN low and codes 0 to 15, in uA
proc gs_decoder_figures {off worst_code worst} {
    set figures [dict create dec_off [expr {$off * 1e3}]]
    for {set code 0} {$code < 16} {incr code} {
        dict set figures dec_k$code [expr {($code == $worst_code ? $worst : 0.010) * 1e3}]
    }
    return $figures
}

proc gs_overhead {off worst_code worst} {
    set saved $gate_study::candidates
    set gate_study::candidates [dict create c9 [dict get $saved c2]]
    set logs [dict create]
    foreach corner [dict get $gate_study::rows overhead] {
        dict set logs decoder_c9_$corner [gs_decoder_figures $off $worst_code $worst]
    }
    set text [gate_study::overhead $logs]
    set gate_study::candidates $saved
    set values [lrange [lindex [split $text \n] 1] 1 end]
    expect {[llength $values] == [llength [dict get $gate_study::rows overhead]]} $text
    return [lindex $values 0]
}

test gate_study_overhead_worst_both_orders {
    expect {[near [gs_overhead 0.030 15 0.020] 1.0300 1e-9]} "EN low the larger"
    expect {[near [gs_overhead 0.020 15 0.030] 1.0300 1e-9]} "code 15 the larger"
    expect {[near [gs_overhead 0.005 3 0.040] 1.0400 1e-9]} "code 3 the larger"
}

# ==============================================================================
# Hand checks on real runs
# ==============================================================================

# At ff 125 C the off devices carry the leakage: a NAND2 with both inputs
# high has two off W 0.84 pfets in parallel where the INV with its input high
# has one, and a NOR2 with both inputs low has two off W 0.52 nfets where the
# INV with its input low has one.
set ::gs_ff125 {}
proc gs_ff125 {} {
    if {$::gs_ff125 eq ""} {
        set ::gs_ff125 [gs_simulate ff125 c2 {leakage decoder} ff125]
    }
    return $::gs_ff125
}

test gate_study_leakage_hand_ratio {
    set figures [dict get [gs_ff125] leakage_c2_ff125]
    set pfets [expr {[dict get $figures snand2_11] / [dict get $figures sinv_1]}]
    set nfets [expr {[dict get $figures snor2_00] / [dict get $figures sinv_0]}]
    expect {[near $pfets 2.0 0.04]} "NAND 11 / INV 1 = $pfets, 2 expected"
    expect {[near $nfets 2.0 0.04]} "NOR 00 / INV 0 = $nfets, 2 expected"
}

# The decoder's supply current is the sum of its gates' leakages in the
# states the code puts them in; the gates' logic is worked through from the
# decoder schematic.
proc gs_logic {cell inputs} {
    switch -- $cell {
        tiars_inv   { expr {![lindex $inputs 0]} }
        tiars_nand2 { expr {!([lindex $inputs 0] && [lindex $inputs 1])} }
        tiars_nor2  { expr {!([lindex $inputs 0] || [lindex $inputs 1])} }
        default     { error "no logic for $cell" }
    }
}

proc gs_decoder_sum {leakage en code} {
    set nodes [dict create EN $en VDD 1 VSS 0]
    for {set bit 0} {$bit < 4} {incr bit} {
        dict set nodes IDACNO\[$bit\] [expr {($code >> $bit) & 1}]
    }
    set file [open $gate_study::decoder r]
    set text [read $file]
    close $file
    set sum 0.0
    set gates 0
    foreach line [split $text \n] {
        if {![string match X* $line]} {
            continue
        }
        set cell [lindex $line end]
        set pins [lrange $line 1 end-3]
        set inputs [lmap pin [lrange $pins 0 end-1] {dict get $nodes $pin}]
        set key s[string range $cell 6 end]_[join $inputs ""]
        set sum [expr {$sum + [dict get $leakage $key]}]
        dict set nodes [lindex $pins end] [gs_logic $cell $inputs]
        incr gates
    }
    expect {$gates == 26} "$gates gates read from the decoder schematic, 26 expected"
    return $sum
}

test gate_study_decoder_hand_sum {
    set logs [gs_ff125]
    set leakage [dict get $logs leakage_c2_ff125]
    set decoder [dict get $logs decoder_c2_ff125]
    foreach {name en code} {dec_off 0 0 dec_k0 1 0 dec_k7 1 7 dec_k15 1 15} {
        set hand [gs_decoder_sum $leakage $en $code]
        set run [dict get $decoder $name]
        expect {abs($run / $hand - 1) < 0.01} "$name: run $run nA, gate sum $hand nA"
    }
}

# The NAND2 line driver into 1.3 pF against C VDD / 2 / Ion of its pfet
# (rise) and of its two nfets in series (fall); a swapped edge is off by 3.
test gate_study_delay_hand {
    set figures [dict get [gs_simulate ss-40 c2 delay ss-40] delay_c2_ss-40]
    foreach {edge hand} {rise_a_ns hand_rise fall_a_ns hand_fall rise_b_ns hand_rise fall_b_ns hand_fall} {
        set ratio [expr {[dict get $figures $edge] / [dict get $figures $hand]}]
        expect {$ratio > 0.85 && $ratio < 1.25} "$edge [dict get $figures $edge] ns, $hand [dict get $figures $hand] ns"
    }
}
