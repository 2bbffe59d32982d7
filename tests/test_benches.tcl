# ------------------------------------------------------------------------------
# test_benches.tcl    DAC benches on a behavioural DAC, against hand figures
# ------------------------------------------------------------------------------

source [file join $::root tcl kit.tcl]
source [file join $::root measure spec.tcl]

set ::bench_folder [file join $::root build tests benches]

# A bench deck with the behavioural DAC of tests/cases/NAME.spice in place of
# the extracted one, as signoff would run it at tt and 1.8 V. Inner nodes
# are renamed as signoff renames them for an extracted cell (x1.n to x1_n).
proc ideal_deck {bench model} {
    set file [open [file join $::root benches idac $bench.sp] r]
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

    set code [file join $::root benches idac code.inc]
    regsub -all -line {^\.include code\.inc$} $text ".include \"$code\"" text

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
    leakage    ideal_idac_floor_under
    leakage    ideal_idac_floor_over
    settling   ideal_idac
    settling   ideal_idac_slow
    settling   ideal_idac_ringing
    settling   ideal_idac_late
}
set ::bench_logs [dict create]
set ::bench_error ""
set folders {}
set decks {}
foreach {bench model} $::bench_runs {
    lappend folders [file join $::bench_folder ${bench}_$model]
    set deck [ideal_deck $bench $model]
    if {$model in {ideal_idac_ringing ideal_idac_late}} {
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
# Behavioural DAC by hand
# ==============================================================================

# Units on at a level: 2^k, and all 255 at level 8
proc units_on {level} {
    expr {$level == 8 ? 255 : 1 << $level}
}

# OUT current of the behavioural DAC at a level and Vout: the units on, less
# 1 % per volt above 0.5 V, and the leak of the units off from 1.8 V
proc dac_current {level volts} {
    set units [units_on $level]
    expr {$units * 100e-9 * (1 - 0.01 * ($volts - 0.5)) + (255 - $units) / 255.0 * 1e-9 * (1.8 - $volts)}
}

# ==============================================================================
# Compliance
# ==============================================================================

test bench_compliance_by_hand {
    set figures [log_figures [bench_log compliance ideal_idac]]
    set hands {}
    for {set level 0} {$level <= 8} {incr level} {
        set hand [expr {([dac_current $level 0.1] - [dac_current $level 0.9]) / [dac_current $level 0.5] * 100}]
        lappend hands $hand
        set value [figure $figures compliance_k$level]
        expect {[near $value $hand 1e-3]} "level $level reads $value %, $hand % by hand"
    }
    set worst [bench_worst compliance ideal_idac compliance]
    expect {[near [figure $worst compliance_worst] [lindex $hands 0] 1e-3]} "worst [figure $worst compliance_worst]"
}

# The lone on unit moves by 0.8 nA over the range and each off unit by
# 0.8 nA / 255, so the two parts make up level 0 exactly.
test bench_compliance_parts_by_hand {
    set figures [log_figures [bench_log compliance ideal_idac]]
    set middle [dac_current 0 0.5]
    set on [expr {0.8e-9 / $middle * 100}]
    set off [expr {254 * 0.8e-9 / 255 / $middle * 100}]
    expect {[near [figure $figures on_change] $on 1e-3]} "on_change [figure $figures on_change] %, $on % by hand"
    expect {[near [figure $figures off_change] $off 1e-3]} "off_change [figure $figures off_change] %, $off % by hand"
    expect {[near [figure $figures level0_hand_error] 0 0.01]} "level0_hand_error [figure $figures level0_hand_error] %"
}

# ==============================================================================
# Bias
# ==============================================================================

# 1 uA of reference, the decoder's 0.5 uA and 10 nA a code step, and 1 pA
# for each of the ten tie-downs on VSS and on each line that is on
test bench_bias_by_hand {
    set figures [log_figures [bench_log bias ideal_idac]]
    for {set level 0} {$level <= 8} {incr level} {
        set hand [expr {1.5 + 0.01 * $level + 1e-5 * ($level + 2)}]
        set value [figure $figures overhead_k$level]
        expect {[near $value $hand 1e-7]} "level $level reads $value uA, $hand uA by hand"
        expect {[near [figure $figures decoder_k$level] [expr {0.5 + 0.01 * $level}] 1e-7]} "decoder at level $level"
        expect {[near [figure $figures parts_error_k$level] 0 1e-4]} "parts at level $level, [figure $figures parts_error_k$level] %"
    }
    expect {[near [figure $figures overhead_off] 1.58001 1e-7]} "off reads [figure $figures overhead_off] uA"
    expect {[near [figure $figures tiedown_pa] 1 1e-6]} "tie-down [figure $figures tiedown_pa] pA"
    expect {[near [figure $figures vref] 0.4 1e-6]} "vref [figure $figures vref]"
    expect {[near [figure $figures iref_slope] 0.1 1e-4]} "iref_slope [figure $figures iref_slope]"

    # m and b are held 0.4 V apart in S0 and 0.3 V apart in S8, and c is
    # 0.1 V above OUT in both, so each margin is that less a positive vdsat
    foreach {name span} {mirror_margin 0.4 mirror_margin_s8 0.3 cascode_margin 0.1 cascode_margin_s8 0.1} {
        set margin [figure $figures $name]
        expect {$margin > 0 && $margin < $span} "$name $margin"
    }
    expect {[figure $figures mirror_margin] - [figure $figures mirror_margin_s8] > 0.05} "S0 and S8 margins alike"

    set worst [bench_worst bias ideal_idac overhead]
    expect {[near [figure $worst overhead_worst] 1.5801 1e-7]} "worst [figure $worst overhead_worst]"
    set worst [bench_worst bias ideal_idac parts_error]
    expect {[near [figure $worst parts_error_worst] 0 1e-4]} "worst [figure $worst parts_error_worst]"
}

# ==============================================================================
# Leakage
# ==============================================================================

# 1 nS from 1.8 V to 0.9 V, and 255 times the lone off unit's 1/255 nS
test bench_leakage_by_hand {
    set figures [log_figures [bench_log leakage ideal_idac]]
    foreach name {off_leakage_k0 off_leakage_k8 off_leakage leakage_hand} {
        expect {[near [figure $figures $name] 0.9 1e-6]} "$name [figure $figures $name] nA, 0.9 nA by hand"
    }
    expect {[near [figure $figures off_unit_pa] [expr {900.0 / 255}] 1e-4]} "off_unit_pa [figure $figures off_unit_pa]"
    expect {abs([figure $figures leakage_hand_error]) < 0.001} "leakage_hand_error [figure $figures leakage_hand_error] %"
    expect {abs([figure $figures gmin_change]) < 0.001} "gmin_change [figure $figures gmin_change] %"
}

# One off unit just under the floor of ten times gmin times VDD (0.018 pA)
# takes no gmin check and says so; just over it, the check is taken.
test bench_leakage_floor_under {
    set log [bench_log leakage ideal_idac_floor_under]
    set figures [log_figures $log]
    expect {[near [figure $figures off_unit_pa] 0.0171 1e-4]} "off_unit_pa [figure $figures off_unit_pa]"
    expect {[near [figure $figures floor_pa] 0.018 1e-9]} "floor_pa [figure $figures floor_pa]"
    expect {![dict exists $figures gmin_change]} "gmin_change printed under the floor"
    expect {[string match "*gmin check not taken: one off unit reads 0.0171 pA*" $log]} "no plain line for the check not taken"
}

test bench_leakage_floor_over {
    set log [bench_log leakage ideal_idac_floor_over]
    set figures [log_figures $log]
    expect {[near [figure $figures off_unit_pa] 0.0189 1e-4]} "off_unit_pa [figure $figures off_unit_pa]"
    expect {abs([figure $figures gmin_change]) < 0.001} "gmin_change [figure $figures gmin_change] %"
    expect {![string match "*gmin check not taken*" $log]} "check said not taken over the floor"
}

# ==============================================================================
# Decoder stack nodes
# ==============================================================================

# Nodes that benches/idac/code.inc ties to ground, without the DAC's instance name
proc stack_nodes {} {
    set file [open [file join $::root benches idac code.inc] r]
    set text [read $file]
    close $file
    set nodes {}
    foreach {match node} [regexp -all -inline -line {^rstack\w+\s+xdac\.(\S+)\s} $text] {
        lappend nodes $node
    }
    return $nodes
}

# Nodes of a list that are no net of the subcircuit tiars_idac in a netlist text
proc missing_nets {nodes text} {
    set nets [dict create]
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+tiars_idac\s} $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            break
        } elseif {$inside} {
            foreach token [lrange [split [string trim $line]] 1 end] {
                dict set nets $token 1
            }
        }
    }
    set missing {}
    foreach node $nodes {
        if {![dict exists $nets $node]} {
            lappend missing $node
        }
    }
    return $missing
}

# A gate renamed in the decoder would leave its resistor on a node of its
# own, and the sf -40 C crossing would lose its operating points unseen.
test code_stack_nodes_extracted {
    set nodes [stack_nodes]
    expect {[llength $nodes] == 20} "[llength $nodes] stack nodes in code.inc, 20 expected"
    set file [open [file join $::root build extracted tiars_idac.spice] r]
    set text [read $file]
    close $file
    set missing [missing_nets $nodes $text]
    expect {$missing eq ""} "not in the extracted tiars_idac: $missing"
    expect {[missing_nets [list xdecoder_xa10_n xdecoder_nokit_n] $text] eq "xdecoder_nokit_n"} "a made-up node is not reported"
    set extracted [lsort -unique [regexp -all -inline {\mxdecoder_x\w+_n\M} $text]]
    set untied {}
    foreach net $extracted {
        if {$net ni $nodes} {
            lappend untied $net
        }
    }
    expect {[llength $extracted] == 20 && $untied eq ""} "stack nodes of the extraction not tied down: $untied"
}

# ==============================================================================
# Settling
# ==============================================================================

# windows of the settling bench in order; the step into level 4 has no figure
set ::settle_windows {0to1 1to2 2to3 3to0 0to2 2to1 1to3 3to2 2to0 0to3 3to1 1to0 0to4 4to3}

# The behavioural output is a Norton source, so each level settles on a
# single pole with its own G and final value.
proc settle_hand {from to} {
    foreach level [list $from $to] {
        set units [units_on $level]
        set leak [expr {(255 - $units) / 255.0 * 1e-9}]
        set conductance($level) [expr {1e-6 + $units * 1e-9 + $leak}]
        set final($level) [expr {($units * 100e-9 * 1.005 + $leak * 1.8) / $conductance($level)}]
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
    expect {![dict exists $figures settle_0to4]} "the clipped step into level 4 has a figure"
    set worst [bench_worst settling ideal_idac settle]
    expect {[near [figure $worst settle_worst] [settle_hand 3 0] 0.4]} "worst [figure $worst settle_worst]"
}

# 700 nA into 1 MOhm and 2 pF, 2 us x ln(1000) by hand, in every run
test bench_settling_ideal_step {
    set hand [expr {2.0 * log(1000)}]
    foreach model {ideal_idac ideal_idac_slow} {
        set figures [log_figures [bench_log settling $model]]
        expect {[near [figure $figures ideal_hand] $hand 1e-6]} "ideal_hand [figure $figures ideal_hand] us"
        expect {abs([figure $figures ideal_settle] / $hand - 1) < 0.02} "ideal_settle [figure $figures ideal_settle] us, $hand us by hand"
        expect {abs([figure $figures ideal_error]) < 2} "ideal_error [figure $figures ideal_error] %"
    }
}

# A DAC with a 200 us lag never enters the band and still moves at the end
# of every window, so no step has a figure and the worst case fails.
test bench_settling_unsettled {
    set log [bench_log settling ideal_idac_slow]
    set figures [log_figures $log]
    foreach step [dict get $spec::cases settle] {
        expect {![dict exists $figures settle_$step]} "step $step reads [expr {[dict exists $figures settle_$step] ? [dict get $figures settle_$step] : {}}] us"
        regexp {^([0-9])to([0-9])$} $step -> from to
        expect {[string match "*step $from to $to still moves by * over its last 10 us and has no figure*" $log]} "no message for step $step"
    }
    set path [file join $::bench_folder settling_ideal_idac_slow run.log]
    lassign [spec::worst_case settle $path] code text
    expect {$code == 1 && [string match "*settle_0to1 is missing*" $text]} "exit $code: $text"
}

# First and last band crossing of each window of a waveform, in us from
# the step. Each window's final value is its last sample.
proc waveform_crossings {path} {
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
    foreach step $::settle_windows {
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

# A ringing output crosses the band several times; the last crossing counts.
test bench_settling_ringing {
    set figures [log_figures [bench_log settling ideal_idac_ringing]]
    set crossings [waveform_crossings [file join $::bench_folder settling_ideal_idac_ringing wave.txt]]
    foreach step [dict get $spec::cases settle] {
        lassign [dict get $crossings $step] first last
        set value [figure $figures settle_$step]
        expect {$last - $first > 5} "step $step crosses the band only from $first us to $last us"
        expect {abs($value - $last) < 0.1} "step $step reads $value us, its waveform $last us"
    }
}

# An output that has stayed in the band for tens of us and leaves it once
# at 60 us settles only after that late exit.
test bench_settling_late_exit {
    set figures [log_figures [bench_log settling ideal_idac_late]]
    set crossings [waveform_crossings [file join $::bench_folder settling_ideal_idac_late wave.txt]]
    foreach step [dict get $spec::cases settle] {
        lassign [dict get $crossings $step] first last
        set value [figure $figures settle_$step]
        expect {$first < 40 && $last > 60} "step $step crosses the band from $first us to $last us"
        expect {$value > 60 && abs($value - $last) < 0.1} "step $step reads $value us, its waveform $last us"
    }
}
