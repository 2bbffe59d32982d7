# ------------------------------------------------------------------------------
# drift_cases.tcl    writes the drift bench logs of tests/test_spec.tcl
# ------------------------------------------------------------------------------
# Level k reads 100 nA x 2^k (255 units at level 8) at every temperature,
# the lone on unit 100 nA and the lone off unit 1 fA, unless a case says
# otherwise. A case scales a reading at one point by a factor, sets it, drops
# it or garbles it. Run it with tclsh from this folder after a change.

set temps {-40 -20 0 27 50 75 100 125}

# The point tN of a temperature
proc point {temp} {
    return t[expr {[lsearch -exact $::temps $temp] + 1}]
}

proc write_case {name args} {
    array set scale {}
    array set set_to {}
    set drop {}
    set garble {}
    set before {}
    set extra {}
    array set moved {}
    foreach {key value} $args {
        switch -- $key {
            scale  { foreach {part temp factor} $value { set scale($part,[point $temp]) $factor } }
            set    { foreach {part temp current} $value { set set_to($part,[point $temp]) $current } }
            drop   { set drop $value }
            garble { set garble $value }
            before { set before $value }
            moved  { array set moved $value }
            extra  { set extra $value }
        }
    }
    set lines [list "* Written by tests/cases/drift_cases.tcl; edit the generator, not this file."]
    set index 0
    foreach temp $::temps {
        incr index
        set point t$index
        if {[info exists moved($point)]} {
            set temp $moved($point)
        }
        set line "temp_$point = $temp"
        if {"temp_$point" eq $garble} {
            set line "temp_$point = -2.0.0e1"
        }
        if {"temp_$point" ni $drop} {
            lappend lines $line
        }
        lappend lines [format "Doing analysis at TEMP = %f and TNOM = 27.000000" $temp]
        foreach part {0 on off 1 2 3 4 5 6 7 8} {
            switch -- $part {
                on      { set current 1e-7 }
                off     { set current 1e-15 }
                8       { set current 2.55e-5 }
                default { set current [expr {1e-7 * (1 << $part)}] }
            }
            if {[info exists set_to($part,$point)]} {
                set current $set_to($part,$point)
            }
            if {[info exists scale($part,$point)]} {
                set current [expr {$current * $scale($part,$point)}]
            }
            set reading i_${part}_$point
            if {$reading in $drop} {
                continue
            }
            if {$reading eq $before} {
                lappend lines "Note: Transient op started" "Note: Transient op finished successfully"
            }
            set value [format %.10e $current]
            if {$reading eq $garble} {
                set value 1.2.3e-05
            }
            lappend lines "$reading = $value"
        }
    }
    if {$extra ne ""} {
        lappend lines $extra
    }
    lappend lines "Note: Simulation executed from .control section "
    set file [open drift_$name.txt w]
    puts $file [join $lines \n]
    close $file
}

# level 0 up 5.92 nA at 125 C, from 5.91 nA of 254 off units and 0.01 nA
# of the on unit
set hot {0 125 1.0592e-7 on 125 1.0001e-7 off 125 2.3268e-11}
# the units alone, with level 0 unchanged
set units {on 125 1.0001e-7 off 125 2.3268e-11}

write_case hot           set $hot
# the largest change positive at level 2, then negative at level 6
write_case levels_early  scale {2 125 1.02 6 -40 0.99} set $units
write_case levels_late   scale {2 125 0.99 6 -40 0.98} set $units
# level 4's largest change at 100 C, then at -20 C
write_case temps_early   scale {4 -20 0.995 4 100 1.008} set $units
write_case temps_late    scale {4 -20 1.008 4 100 0.995} set $units
# level 5 is 1 % high at 27 C itself
write_case room          scale {5 27 1.01} set $hot
write_case missing_point set $hot drop {temp_t6}
write_case missing_level set $hot drop {i_3_t5}
write_case garbled_point set $hot garble temp_t2
write_case garbled_level set $hot garble i_7_t8
write_case moved_point   set $hot moved {t4 25}
write_case fallback      set $hot before i_0_t1
write_case twice         set $hot extra "i_2_t4 = 4.0000000000e-07"
write_case zero_unit     set [concat $hot {0 0 0}]
write_case no_units      set {0 125 1.0592e-7}
