# ------------------------------------------------------------------------------
# direct_cases.tcl    writes the direct bench logs of tests/test_direct.tcl
# ------------------------------------------------------------------------------
# Every level reads 0.1 % above 100 nA x 2^k (25.5 uA at level 8) and the
# ideal source reads exact, unless a case says otherwise. Each level has
# its own analysis, and the log ends with ngspice's end line. Run it with
# tclsh from this folder after a change.

proc write_case {name args} {
    array set scale {}
    array set ideal {}
    set drop {}
    set garble {}
    set extra {}
    set operating 0
    foreach {key value} $args {
        switch -- $key {
            scale  { array set scale $value }
            ideal  { array set ideal $value }
            drop   { set drop $value }
            garble { set garble $value }
            extra  { set extra $value }
            operating { set operating $value }
        }
    }
    set lines [list "* Written by tests/cases/direct_cases.tcl; edit the generator, not this file."]
    for {set level 0} {$level <= 8} {incr level} {
        if {$level eq $drop} {
            continue
        }
        set current [expr {$level == 8 ? 25.5e-6 : 1e-7 * (1 << $level)}]
        set factor [expr {[info exists scale($level)] ? $scale($level) : 0.001}]
        set value [format %.10e [expr {$current * (1 + $factor)}]]
        if {$level eq $garble} {
            set value 2.5.1e-07
        }
        set error [expr {[info exists ideal($level)] ? $ideal($level) : 0.0}]
        lappend lines "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
        if {$operating} {
            lappend lines [format "i_%d = %.10e" $level $current]
        }
        lappend lines "c_out_ff_k$level = 2.1340000000e+03" "direct_i_$level = $value" \
            [format "ideal_error_k%d = %.10e" $level $error]
    }
    if {$extra ne ""} {
        lappend lines $extra
    }
    lappend lines "Note: Simulation executed from .control section "
    set file [open direct_$name.txt w]
    puts $file [join $lines \n]
    close $file
}

write_case pass
write_case past_high     scale {5 0.00201}
write_case inside_high   scale {5 0.00199}
write_case past_low      scale {2 -0.00201}
write_case inside_low    scale {2 -0.00199}
write_case method_past   ideal {3 0.021}
write_case method_inside ideal {3 -0.019}
write_case missing       drop 6
write_case garbled       garble 4
write_case twice         extra "direct_i_7 = 1.2800000000e-05"
write_case negative      scale {0 -2.0}
write_case one_log       operating 1
