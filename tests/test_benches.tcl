# ------------------------------------------------------------------------------
# test_benches.tcl    DAC benches on a behavioural DAC, against hand figures
# ------------------------------------------------------------------------------

source [file join $::root tcl kit.tcl]
source [file join $::root scripts spec.tcl]

set ::bench_folder [file join $::root build tests benches]

# A bench deck with the behavioural DAC of tests/cases/NAME.spice in place of
# the extracted one, as signoff would run it at tt and 1.8 V. Inner nodes
# are renamed as signoff renames them for an extracted cell (x1.n to x1_n).
proc ideal_deck {bench model} {
    set file [open [file join $::root benches $bench.sp] r]
    set text [read $file]
    close $file
    set renamed ""
    while {[regexp -nocase -indices {xdac\.((?:x\w*\.)+)} $text -> path]} {
        lassign $path first last
        append renamed [string range $text 0 [expr {$first - 1}]]
        append renamed [string map {. _} [string range $text $first $last]]
        set text [string range $text [expr {$last + 1}] end]
    }
    set text $renamed$text

    set lines [split $text \n]
    set header [list ".param vdd=1.8" ".lib \"[kit::library]\" tt" \
        ".include \"[file join $::root tests cases $model.spice]\""]
    join [linsert $lines 1 {*}$header] \n
}

# Figures "name = value" of a log, as a dict; a name printed twice keeps the last
proc log_figures {text} {
    set figures [dict create]
    foreach {match name value} [regexp -all -inline -line {^\s*(\w+)\s*=\s*(\S+)} $text] {
        dict set figures $name $value
    }
    return $figures
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name in the log"
    }
    dict get $figures $name
}

# all bench runs at once, one ngspice each
set ::bench_runs {
    compliance ideal_idac
    bias       ideal_idac
    leakage    ideal_idac
    settling   ideal_idac
    settling   ideal_idac_slow
    settling   ideal_idac_ringing
}
set ::bench_logs [dict create]
set ::bench_error ""
set folders {}
set decks {}
foreach {bench model} $::bench_runs {
    lappend folders [file join $::bench_folder ${bench}_$model]
    set deck [ideal_deck $bench $model]
    if {$model eq "ideal_idac_ringing"} {
        set wave [file join $::bench_folder ${bench}_$model wave.txt]
        set deck [string map [list "\n.endc" "\nwrdata $wave v(out)\n.endc"] $deck]
    }
    lappend decks $deck
}
if {[catch {kit::run_decks $folders $decks} logs]} {
    set ::bench_error $logs
} else {
    foreach {bench model} $::bench_runs log $logs {
        dict set ::bench_logs $bench/$model $log
    }
}

proc bench_log {bench model} {
    if {$::bench_error ne ""} {
        error $::bench_error
    }
    dict get $::bench_logs $bench/$model
}

# The post script's worst over the log of one run
proc bench_worst {bench model figure} {
    set path [file join $::bench_folder ${bench}_$model run.log]
    lassign [spec::worst_case $figure $path] code text
    expect {$code == 0} "exit $code: $text"
    return [log_figures $text]
}

# ==============================================================================
# Compliance
# ==============================================================================

# 1 % per volt over 0.8 V, at every level
test bench_compliance_by_hand {
    set figures [log_figures [bench_log compliance ideal_idac]]
    for {set level 0} {$level <= 8} {incr level} {
        set value [figure $figures compliance_k$level]
        expect {[near $value 0.8 0.0001]} "level $level reads $value %, 0.8 % by hand"
    }
    set worst [bench_worst compliance ideal_idac compliance]
    expect {[near [figure $worst compliance_worst] 0.8 0.0001]}
}

# ==============================================================================
# Bias
# ==============================================================================

# 1 uA of reference, 0.5 uA and 10 nA a code step; off adds the leak of
# 1 nS at Vout 0.5 V, at code 8
test bench_bias_by_hand {
    set figures [log_figures [bench_log bias ideal_idac]]
    for {set level 0} {$level <= 8} {incr level} {
        set hand [expr {1.5 + 0.01 * $level}]
        set value [figure $figures overhead_k$level]
        expect {[near $value $hand 1e-6]} "level $level reads $value uA, $hand uA by hand"
    }
    expect {[near [figure $figures overhead_off] 1.5805 1e-6]} "off reads [figure $figures overhead_off] uA"
    expect {[near [figure $figures vref] 0.4 1e-6]} "vref [figure $figures vref]"
    expect {[near [figure $figures iref_slope] 0.1 1e-6]} "iref_slope [figure $figures iref_slope]"

    # m and b are held 0.4 V apart and c 0.1 V above OUT, so each margin
    # is that less a positive vdsat
    set mirror [figure $figures mirror_margin]
    set cascode [figure $figures cascode_margin]
    expect {$mirror > 0 && $mirror < 0.4} "mirror margin $mirror"
    expect {$cascode < 0.1} "cascode margin $cascode"

    set worst [bench_worst bias ideal_idac overhead]
    expect {[near [figure $worst overhead_worst] 1.5805 1e-6]} "worst [figure $worst overhead_worst]"
}

# ==============================================================================
# Leakage
# ==============================================================================

test bench_leakage_by_hand {
    set figures [log_figures [bench_log leakage ideal_idac]]
    expect {[near [figure $figures off_leakage] 0.9 1e-6]} "off_leakage [figure $figures off_leakage] nA, 0.9 nA by hand"
    expect {abs([figure $figures gmin_change]) < 0.001} "gmin_change [figure $figures gmin_change] %"
}

# ==============================================================================
# Settling
# ==============================================================================

# The behavioural output is a Norton source, I0 (1.005 - 0.01 Vout), so
# each level settles on a single pole with its own G and final value.
proc settle_hand {from to} {
    foreach level [list $from $to] {
        set current [expr {100e-9 * 2 ** $level}]
        set conductance($level) [expr {1e-6 + 0.01 * $current}]
        set final($level) [expr {$current * 1.005 / $conductance($level)}]
    }
    set tau [expr {2e-12 / $conductance($to)}]
    expr {$tau * log(abs($final($from) - $final($to)) / (1e-3 * $final($to))) * 1e6}
}

test bench_settling_by_hand {
    set figures [log_figures [bench_log settling ideal_idac]]
    foreach step [dict get $spec::cases settle] {
        regexp {^([0-9])to([0-9])$} $step -> from to
        set hand [settle_hand $from $to]
        set value [figure $figures settle_$step]
        expect {abs($value / $hand - 1) < 0.02} "step $step reads $value us, $hand us by hand"
    }
    set worst [bench_worst settling ideal_idac settle]
    expect {[near [figure $worst settle_worst] [settle_hand 3 0] 0.4]} "worst [figure $worst settle_worst]"
}

# A step that is still outside the band at the end of its window reads as
# the whole 120 us window, past the 100 us limit.
test bench_settling_unsettled {
    set figures [log_figures [bench_log settling ideal_idac_slow]]
    foreach step [dict get $spec::cases settle] {
        set value [figure $figures settle_$step]
        expect {$value == 120} "step $step reads $value us"
    }
    set worst [bench_worst settling ideal_idac_slow settle]
    expect {[figure $worst settle_worst] == 120}
}

# The last crossing of a ringing output, read again from its waveform.
# Each window's final value is its last sample, where the ring has decayed
# by e^-19. Returns a dict from step to {first last} crossing times in us.
proc waveform_crossings {path steps} {
    set file [open $path r]
    set samples {}
    foreach line [split [read $file] \n] {
        if {[llength $line] == 2} {
            lappend samples {*}$line
        }
    }
    close $file

    set crossings [dict create]
    set start 10e-6
    foreach step $steps {
        set end [expr {$start + 120e-6}]
        set window {}
        foreach {time volts} $samples {
            if {$time >= $start && $time <= $end} {
                lappend window $time $volts
            }
        }
        set final [lindex $window end]
        set first {}
        set last {}
        set previous {}
        foreach {time volts} $window {
            set error [expr {abs($volts / $final - 1) - 1e-3}]
            if {$previous ne ""} {
                lassign $previous time_before error_before
                if {($error_before > 0) != ($error > 0)} {
                    set crossing [expr {$time_before + ($time - $time_before) * $error_before / ($error_before - $error)}]
                    if {$first eq ""} {
                        set first $crossing
                    }
                    set last $crossing
                }
            }
            set previous [list $time $error]
        }
        dict set crossings $step [list [expr {($first - $start) * 1e6}] [expr {($last - $start) * 1e6}]]
        set start $end
    }
    return $crossings
}

test bench_settling_ringing {
    set figures [log_figures [bench_log settling ideal_idac_ringing]]
    set steps [dict get $spec::cases settle]
    set crossings [waveform_crossings [file join $::bench_folder settling_ideal_idac_ringing wave.txt] $steps]
    foreach step $steps {
        lassign [dict get $crossings $step] first last
        set value [figure $figures settle_$step]
        expect {$last - $first > 5} "step $step crosses the band only from $first us to $last us"
        expect {abs($value - $last) < 0.1} "step $step reads $value us, its waveform $last us"
    }
}
