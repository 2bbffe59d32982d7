#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# comparator.tcl    comparator figures from trim, offset and timing logs
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] spec.tcl]

namespace eval comparator {
    variable usage "usage: tclsh measure/comparator.tcl trim FILE | offset FILE | timing FILE | samples FILE ..."

    # magnitudes the trim bench measures on each side of code 0
    variable magnitudes {1 2 3 4 7 8 15 16 31 32 63 64 127}
    variable range_end  127
    variable trim_cms   {cm035 cm065}
    variable timing_cms {cm035 cm045 cm055 cm065}

    # Pelgrom coefficient of pfet_01v8 threshold voltage, mV um, from the
    # kit's sw_mm_vth0_sky130_fd_pr__pfet_01v8, and the gate area of one
    # input device in um2 (eight fingers of 4 um by 1 um)
    variable avt_pfet  5.856
    variable pair_area 32.0
}

# ==============================================================================
# Reading
# ==============================================================================

# Every "NAME = VALUE" line of a finished log as a dict; a name printed
# twice maps to the word twice, and a value that is no number to the word
# garbled, which take reports for the names a reading needs. The timing
# bench's own measures repeat for every common mode and are not needed.
# Returns {values failures}.
proc comparator::read_values {path} {
    lassign [spec::read_log $path] text failure
    if {$failure ne ""} {
        return [list {} [list $failure]]
    }
    set values [dict create]
    set failures {}
    foreach line [split $text \n] {
        if {[regexp {^\s*undecided decision(.*)$} $line -> where]} {
            lappend failures "a decision was left undecided$where"
        }
        if {![regexp {^\s*([a-z][a-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {[dict exists $values $name]} {
            dict set values $name twice
        } elseif {![spec::is_number $value]} {
            dict set values $name [list garbled $value]
        } else {
            dict set values $name [expr {double($value)}]
        }
    }
    list $values $failures
}

# Values of names, each required; returns {list failures}
proc comparator::take {values names path} {
    set found {}
    set failures {}
    foreach name $names {
        if {![dict exists $values $name]} {
            lappend failures "$name is missing from $path"
            lappend found {}
        } elseif {[dict get $values $name] eq "twice"} {
            lappend failures "$name is printed more than once"
            lappend found {}
        } elseif {[lindex [dict get $values $name] 0] eq "garbled"} {
            lappend failures "$name '[lindex [dict get $values $name] 1]' is not a number"
            lappend found {}
        } else {
            lappend found [dict get $values $name]
        }
    }
    list $found $failures
}

proc comparator::failed {name failures} {
    set lines {}
    foreach failure $failures {
        set line "comparator $name failed: $failure"
        if {$line ni $lines} {
            lappend lines $line
        }
    }
    list 1 [join $lines \n]
}

# ==============================================================================
# Trim
# ==============================================================================

# Offsets of one common mode as a dict from signed code to mV, with every
# bisection bracketed; returns {offsets failures}
proc comparator::trim_offsets {values cm path} {
    variable magnitudes
    set tags [list z0]
    set codes [list 0]
    foreach magnitude $magnitudes {
        lappend tags m$magnitude p$magnitude
        lappend codes -$magnitude $magnitude
    }
    set offsets [dict create]
    set failures {}
    foreach tag $tags code $codes {
        lassign [take $values [list off_${cm}_$tag bracketed_${cm}_$tag] $path] pair more
        lappend failures {*}$more
        if {[llength $more]} {
            continue
        }
        lassign $pair offset bracketed
        if {$bracketed != 1} {
            lappend failures "the bisection of $cm code $code does not bracket its trip point"
            continue
        }
        dict set offsets $code $offset
    }
    list $offsets $failures
}

# Figures of one common mode from its offsets: the two range ends from
# code 0, the steps between measured codes in code order, the largest
# step of one code and each bit's step per code on both sides
proc comparator::trim_figures {offsets} {
    variable range_end
    set codes [lsort -integer [dict keys $offsets]]
    set steps {}
    set unit_steps {}
    foreach code [lrange $codes 0 end-1] next [lrange $codes 1 end] {
        set step [expr {[dict get $offsets $next] - [dict get $offsets $code]}]
        lappend steps $step
        if {$next == $code + 1} {
            lappend unit_steps $step
        }
    }
    set zero [dict get $offsets 0]
    set up   [expr {[dict get $offsets $range_end] - $zero}]
    set down [expr {$zero - [dict get $offsets -$range_end]}]
    set rising 0
    set falling 0
    foreach step $steps {
        incr rising  [expr {$step > 0}]
        incr falling [expr {$step < 0}]
    }
    set same [expr {$rising == [llength $steps] || $falling == [llength $steps]}]
    set largest 0.0
    foreach step $unit_steps {
        set largest [expr {max($largest, abs($step))}]
    }
    set bits [dict create]
    for {set bit 0} {(1 << $bit) <= $range_end / 2 + 1} {incr bit} {
        set weight [expr {1 << $bit}]
        dict set bits p$bit [expr {([dict get $offsets $weight] - $zero) / $weight}]
        dict set bits m$bit [expr {($zero - [dict get $offsets -$weight]) / $weight}]
    }
    dict create up $up down $down same $same step_max $largest bits $bits
}

proc comparator::trim {path} {
    variable trim_cms
    lassign [read_values $path] values failures
    set figures [dict create]
    foreach cm $trim_cms {
        if {[llength $failures]} {
            break
        }
        lassign [trim_offsets $values $cm $path] offsets more
        lappend failures {*}$more
        if {![llength $more]} {
            dict set figures $cm [trim_figures $offsets]
        }
    }
    if {[llength $failures]} {
        return [failed trim $failures]
    }

    # worst of the common modes
    set lines {}
    set range_min {}
    set step_max {}
    set same 1
    foreach cm $trim_cms {
        set figure [dict get $figures $cm]
        foreach end {up down} {
            set value [dict get $figure $end]
            lappend lines [format "range_%s_%s = %.4f" $cm $end $value]
            if {$range_min eq "" || $value < $range_min} {
                set range_min $value
                set range_at "$cm $end"
            }
        }
        set value [dict get $figure step_max]
        lappend lines [format "step_max_%s = %.4f" $cm $value]
        if {$step_max eq "" || $value > $step_max} {
            set step_max $value
            set step_at $cm
        }
        set same [expr {$same && [dict get $figure same]}]
        dict for {bit value} [dict get $figure bits] {
            lappend lines [format "bit_%s_%s = %.4f" $cm $bit $value]
        }
    }
    lappend lines [format "range_min = %.4f" $range_min]
    lappend lines "range_min at $range_at"
    lappend lines "steps_same_sign = $same"
    lappend lines [format "step_max = %.4f" $step_max]
    lappend lines "step_max at $step_at"
    list 0 [join $lines \n]
}

# ==============================================================================
# Offset and trim search
# ==============================================================================

# Pre-trim offset, the two codes of the search and the residual at the
# better of them, all in mV; returns {figures failures}
proc comparator::read_offset {path} {
    lassign [read_values $path] values failures
    if {[llength $failures]} {
        return [list {} $failures]
    }
    set names {offset_pre bracketed_pre search_bracketed code_low offset_low bracketed_low code_high offset_high bracketed_high}
    lassign [take $values $names $path] found failures
    if {[llength $failures]} {
        return [list {} $failures]
    }
    lassign $found pre pre_bracketed search low_code low low_bracketed high_code high high_bracketed
    if {$pre_bracketed != 1} {
        lappend failures "the bisection of the pre-trim offset does not bracket its trip point"
    }
    if {$search != 1} {
        lappend failures "the trim search runs off the end of its range"
    }
    if {$low_bracketed != 1 || $high_bracketed != 1} {
        lappend failures "a bisection at the codes of the search does not bracket its trip point"
    }
    if {$high_code != $low_code + 1} {
        lappend failures [format "the search ends on codes %g and %g, which are not neighbours" $low_code $high_code]
    }
    if {[llength $failures] == 0 && !($low <= 0 && $high >= 0)} {
        lappend failures [format "the offsets %g mV and %g mV at the codes of the search do not straddle zero" $low $high]
    }
    if {[llength $failures]} {
        return [list {} $failures]
    }
    if {abs($high) < abs($low)} {
        set code $high_code
        set residual $high
    } else {
        set code $low_code
        set residual $low
    }
    list [dict create pre_trim $pre code [expr {int($code)}] residual $residual] {}
}

proc comparator::offset {path} {
    lassign [read_offset $path] figures failures
    if {[llength $failures]} {
        return [failed offset $failures]
    }
    set lines [list [format "pre_trim = %.4f" [dict get $figures pre_trim]]]
    lappend lines "code = [dict get $figures code]"
    lappend lines [format "residual = %.4f" [dict get $figures residual]]
    list 0 [join $lines \n]
}

# Spread of the pre-trim offsets against the pair's Avt, and the residual
# of largest magnitude over the samples
proc comparator::samples {paths} {
    variable avt_pfet
    variable pair_area
    set failures {}
    set offsets {}
    set residuals {}
    foreach path $paths {
        lassign [read_offset $path] figures more
        foreach failure $more {
            lappend failures "$path: $failure"
        }
        if {![llength $more]} {
            lappend offsets [dict get $figures pre_trim]
            lappend residuals [dict get $figures residual]
        }
    }
    if {[llength $paths] < 2} {
        lappend failures "a spread needs two samples or more, not [llength $paths]"
    }
    if {[llength $failures]} {
        return [failed samples $failures]
    }
    set count [llength $offsets]
    set mean [expr {[tcl::mathop::+ {*}$offsets] / $count}]
    set sum 0.0
    foreach offset $offsets {
        set sum [expr {$sum + ($offset - $mean) ** 2}]
    }
    set sigma [expr {sqrt($sum / ($count - 1))}]
    set worst [lindex $residuals 0]
    foreach residual $residuals {
        if {abs($residual) > abs($worst)} {
            set worst $residual
        }
    }
    set hand [expr {sqrt(2.0) * $avt_pfet / sqrt($pair_area)}]
    set lines [list "samples = $count"]
    lappend lines [format "pre_trim_mean = %.4f" $mean]
    lappend lines [format "pre_trim_sigma = %.4f" $sigma]
    lappend lines [format "pair_sigma_hand = %.4f" $hand]
    lappend lines [format "sigma_over_hand = %.4f" [expr {$sigma / $hand}]]
    lappend lines [format "residual_worst = %.4f" $worst]
    list 0 [join $lines \n]
}

# ==============================================================================
# Decision time
# ==============================================================================

proc comparator::timing {path} {
    variable timing_cms
    lassign [read_values $path] values failures
    if {[llength $failures]} {
        return [failed timing $failures]
    }
    set lines {}
    set worst {}
    foreach cm $timing_cms {
        lassign [take $values [list bracketed_$cm trip_$cm decision_${cm}_pos decision_${cm}_neg] $path] found more
        if {[llength $more]} {
            lappend failures {*}$more
            continue
        }
        lassign $found bracketed trip positive negative
        if {$bracketed != 1} {
            lappend failures "the bisection of the trip point at $cm does not bracket it"
            continue
        }
        foreach polarity {pos neg} value [list $positive $negative] {
            if {$value <= 0} {
                lappend failures [format "decision_%s_%s = %g ns, where a decision time must be positive" $cm $polarity $value]
            } elseif {$worst eq "" || $value > $worst} {
                set worst $value
                set worst_at "$cm $polarity"
            }
        }
    }
    if {[llength $failures]} {
        return [failed timing $failures]
    }
    lappend lines [format "decision_worst = %.4f" $worst]
    lappend lines "decision_worst at $worst_at"
    list 0 [join $lines \n]
}

# ==============================================================================
# Command line
# ==============================================================================

# {exit_code text} of one command line
proc comparator::command {argv} {
    variable usage
    lassign $argv command path
    if {$command in {trim offset timing} && [llength $argv] == 2 && $path ne ""} {
        return [$command $path]
    }
    if {$command eq "samples" && [llength $argv] >= 2} {
        return [samples [lrange $argv 1 end]]
    }
    list 2 $usage
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign [comparator::command $argv] code text
    if {$code == 2} {
        puts stderr $text
    } else {
        puts $text
    }
    exit $code
}
