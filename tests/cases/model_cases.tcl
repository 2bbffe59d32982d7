# ------------------------------------------------------------------------------
# model_cases.tcl    writes the model comparison logs of tests/test_views.tcl
# ------------------------------------------------------------------------------
# The levels read 100 nA x 2^k (25.5 uA at level 8) and every compliance
# change 0.037 %, unless a case moves one. Run it with tclsh from this
# folder after a change.

proc write_log {path lines} {
    set file [open $path w]
    puts $file [join [list "* Written by tests/cases/model_cases.tcl; edit the generator, not this file." {*}$lines] \n]
    close $file
}

# levels log: scale is a list of level and relative change in percent
proc write_levels {name args} {
    array set scale {}
    set drop {}
    set garble {}
    set ended 1
    foreach {key value} $args {
        switch -- $key {
            scale  { array set scale $value }
            drop   { set drop $value }
            garble { set garble $value }
            ended  { set ended $value }
        }
    }
    set lines {}
    for {set level 0} {$level <= 8} {incr level} {
        lappend lines "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
        if {$level eq $drop} {
            continue
        }
        set current [expr {$level == 8 ? 25.5e-6 : 1e-7 * (1 << $level)}]
        set change [expr {[info exists scale($level)] ? $scale($level) : 0.0}]
        set value [format %.10e [expr {$current * (1 + $change / 100.0)}]]
        if {$level eq $garble} {
            set value 1.2.3e-07
        }
        lappend lines "i_$level = $value"
    }
    if {$ended} {
        lappend lines "Note: Simulation executed from .control section "
    }
    write_log model_levels_$name.txt $lines
}

# compliance log: shift is a list of level and change in points
proc write_compliance {name args} {
    array set shift {}
    set drop {}
    set ended 1
    foreach {key value} $args {
        switch -- $key {
            shift { array set shift $value }
            drop  { set drop $value }
            ended { set ended $value }
        }
    }
    set lines {}
    for {set level 0} {$level <= 8} {incr level} {
        if {$level eq $drop} {
            continue
        }
        set change [expr {0.037 + ([info exists shift($level)] ? $shift($level) : 0.0)}]
        lappend lines [format "compliance_k%d = %.10e" $level $change]
    }
    if {$ended} {
        lappend lines "Note: Simulation executed from .control section "
    }
    write_log model_compliance_$name.txt $lines
}

# reference
write_levels reference
write_compliance reference

# limits either side
write_levels past_high scale {3 0.0501}
write_levels inside_high scale {3 0.0499}
write_levels past_low scale {6 -0.0501}
write_levels inside_low scale {6 -0.0499}
write_compliance past_high shift {2 0.0201}
write_compliance inside_high shift {2 0.0199}
write_compliance past_low shift {7 -0.0201}
write_compliance inside_low shift {7 -0.0199}

# worst in both orders
write_levels low_first scale {1 -0.04 5 0.03}
write_levels high_first scale {1 0.03 5 -0.04}
write_compliance low_first shift {1 -0.015 5 0.012}
write_compliance high_first shift {1 0.012 5 -0.015}

# bad logs
write_levels missing drop 4
write_levels garbled garble 2
write_levels unfinished ended 0
write_compliance missing drop 5
write_compliance unfinished ended 0
