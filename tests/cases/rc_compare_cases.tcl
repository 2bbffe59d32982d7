# ------------------------------------------------------------------------------
# rc_compare_cases.tcl    writes the run folders of tests/test_rc_compare.tcl
# ------------------------------------------------------------------------------
# Folder base holds the five benches at tt, with figures from a sign-off run
# at tt (settling from the RC study's capacitance run at tt), and the
# leakage bench also at ss_cold, ff_hot and ff_85 (from the study's runs at
# those corners; at tt and ss_cold the shunts' floor). Every other folder
# holds the benches a case names, each a copy of its base log with figures
# moved, set, dropped, repeated, garbled or put after a transient fallback.
# Each log is written as run.txt, which the tests copy to run.log,
# signoff's name. Run it with tclsh from this folder after a change.

set header "* Written by tests/cases/rc_compare_cases.tcl; edit the generator, not this file."
set analysis "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
set fallback {
    "Note: Starting dynamic gmin stepping"
    "Warning: Dynamic gmin stepping failed"
    "Note: Starting source stepping"
    "Warning: source stepping failed"
    "Note: Transient op started"
    "Note: Transient op finished successfully"
}

# ==============================================================================
# Base logs
# ==============================================================================

set levels {
    9.9996888310e-08 1.9999186594e-07 3.9998182120e-07 7.9996173173e-07 1.5999215528e-06
    3.1998411949e-06 6.3996804791e-06 1.2799359048e-05 2.5498721208e-05
}
set compliance {
    3.8041183081e-02 3.7551520837e-02 3.7376700640e-02 3.7239282831e-02 3.7189312979e-02
    3.7158096293e-02 3.7142482124e-02 3.7111230562e-02 3.7139119140e-02
}
set overhead {
    1.0038386951e+00 1.0039476267e+00 1.0039920207e+00 1.0040962687e+00 1.0044400650e+00
    1.0050279947e+00 1.0055512729e+00 1.0061345664e+00 1.0049754755e+00
}
set settle {
    0to1 2.3069260000e+01 2.3652400000e+01  1to2 2.2357900000e+01 2.2872100000e+01
    2to3 2.7198400000e+01 2.7890200000e+01  3to0 3.7243700000e+01 3.8671000000e+01
    0to2 2.2639200000e+01 2.3013300000e+01  2to1 2.6171600000e+01 2.6776800000e+01
    1to3 2.4963400000e+01 2.5417000000e+01  3to2 2.6530600000e+01 2.7214500000e+01
    2to0 3.0637000000e+01 3.1249000000e+01  0to3 2.4049000000e+01 2.4415000000e+01
    3to1 3.1464000000e+01 3.2247000000e+01  1to0 2.7088000000e+01 2.7811000000e+01
    4to3 3.0103000000e+01 3.1221000000e+01
}

set base [dict create]

set lines {}
foreach value $levels level {0 1 2 3 4 5 6 7 8} {
    lappend lines $analysis "i_$level = $value"
    if {$level == 0} {
        lappend lines "iref_gain = 9.9996888310e-02"
    }
}
dict set base levels $lines

# i_max and the others repeat at every level and carry text after the value
set lines {}
foreach value $compliance level {0 1 2 3 4 5 6 7 8} {
    set current [expr {1e-7 * (1 << $level)}]
    lappend lines $analysis \
        [format "i_max               =  %e at=  1.000000e-01" $current] \
        [format "i_min               =  %e at=  9.000000e-01" $current] \
        [format "i_mid               =  %e" $current] \
        "compliance_k$level = $value"
    if {$level == 0} {
        lappend lines "on_low              =  1.000114e-07" \
            "on_change = 3.7111154157e-02" "off_change = 9.2326461153e-04" \
            "level0_hand_error = 1.7784713463e-02"
    }
}
dict set base compliance $lines

# off leakage at k0 and k8 and the other figures of one leakage log
proc leakage_log {k0 k8 unit_pa hand hand_error gmin_change} {
    set larger $k8
    if {$k0 >= $k8} {
        set larger $k0
    }
    list $::analysis $::analysis \
        "off_leakage_k0 = $k0" \
        "off_leakage_k8 = $k8" \
        "off_leakage = $larger" \
        "off_unit_pa = $unit_pa" \
        "leakage_hand = $hand" \
        "leakage_hand_error = $hand_error" \
        "floor_pa = 1.8000000000e-02" \
        $::analysis $::analysis \
        "gmin_change = $gmin_change"
}
dict set base leakage [leakage_log 8.0121600000e-03 8.0121534407e-03 4.0410800000e-02 \
    1.0304754000e-02 -2.224792557e+01 7.7558361291e+00]
dict set base {leakage ss_cold} [leakage_log 8.4916600000e-03 8.4916574640e-03 4.2281300000e-02 \
    1.0781731500e-02 -2.124029429e+01 7.2842465629e+00]
dict set base {leakage ff_hot} [leakage_log 5.9970700000e+00 5.9970697297e+00 2.3517900000e+01 \
    5.9970645000e+00 9.1711536521e-05 -1.033838191e-02]
dict set base {leakage ff_85} [leakage_log 2.2700300000e-01 2.2700332933e-01 8.8929100000e-01 \
    2.2676920500e-01 1.0324344011e-01 -2.735646665e-01]

set lines {}
foreach value $overhead level {0 1 2 3 4 5 6 7 8} {
    lappend lines $analysis "overhead_k$level = $value" \
        [format "decoder_k%d = %.10e" $level [expr {$value - 1.0}]]
    if {$level == 0} {
        lappend lines "vref = 3.8588926382e-01" "tiedown_pa = 4.1033542848e-01"
    }
}
lappend lines $analysis "overhead_off = 1.0008611989e+00" "decoder_off = 8.6697539570e-04" \
    $analysis "iref_slope = 9.9983123013e-02"
dict set base bias $lines

set lines [list $analysis "Initial Transient Solution"]
foreach {step value tight} $settle {
    lappend lines "final_$step          =  1.000000e-01 from=  1.200000e-04 to=  1.300000e-04" \
        "last_$step           =  3.307331e-05" \
        "settle_$step = $value" \
        "tight_last_$step     =  3.365240e-05" \
        "tight_$step = $tight"
}
lappend lines "ideal_settle = 1.3768790000e+01"
dict set base settling $lines

# The figure of a line "NAME = VALUE", or empty
proc figure_of {line} {
    if {[regexp {^(\S+)\s*=\s*(\S+)} $line -> name value]} {
        return [list $name $value]
    }
    return {}
}

# ==============================================================================
# Cases
# ==============================================================================

# One run folder; each bench is BENCH at tt or {BENCH CORNER}, and each
# change is {bench action figure ?argument?}, with action scale (by a
# factor), shift (by an amount), set, drop, repeat, fallback (the notes
# before the figure), cut (the log ends inside the figure's last digit) or
# stop (the log ends after the figure's line), or {bench unended} for a log
# without ngspice's end line
proc write_case {folder benches args} {
    foreach item $benches {
        lassign $item bench corner
        if {$corner eq ""} {
            set corner tt
        }
        set key [expr {$corner eq "tt" ? $bench : [list $bench $corner]}]
        set lines {}
        set ended [expr {[list $bench unended] ni $args}]
        set stopped 0
        foreach line [dict get $::base $key] {
            if {$stopped} {
                break
            }
            lassign [figure_of $line] name value
            set copies 1
            foreach change $args {
                lassign $change owner action figure argument
                if {$owner ne $bench || $figure ne $name} {
                    continue
                }
                switch -- $action {
                    scale    { set line [format "%s = %.10e" $name [expr {$value * $argument}]] }
                    shift    { set line [format "%s = %.10e" $name [expr {$value + $argument}]] }
                    set      { set line "$name = $argument" }
                    drop     { set copies 0 }
                    repeat   { set copies 2 }
                    fallback { lappend lines {*}$::fallback }
                    cut      { set line [string range $line 0 end-1]; set stopped 1; set ended 0 }
                    stop     { set stopped 1; set ended 0 }
                }
            }
            for {set copy 0} {$copy < $copies} {incr copy} {
                lappend lines $line
            }
        }
        set path [file join rc_compare $folder spec $bench $corner]
        file mkdir $path
        set file [open [file join $path run.txt] w]
        if {$ended} {
            puts $file [join [list $::header {*}$lines "Note: Simulation executed from .control section "] \n]
        } else {
            puts -nonewline $file [join [list $::header {*}$lines] \n]
        }
        close $file
    }
}

file delete -force rc_compare
write_case base {levels compliance leakage {leakage ss_cold} {leakage ff_hot} {leakage ff_85} bias settling}

# just inside and just past each rule, above and below
foreach {name bench corner figure action inside past} {
    level        levels      tt       i_3             scale  0.000099  0.000101
    compliance   compliance  tt       compliance_k4   shift  0.0099    0.0101
    leakage_k8   leakage     ff_hot   off_leakage_k8  scale  0.0199    0.0201
    leakage      leakage     ff_85    off_leakage     scale  0.0199    0.0201
    floor_k0     leakage     tt       off_leakage_k0  shift  0.00742   0.00743
    floor        leakage     ss_cold  off_leakage     shift  0.00742   0.00743
    overhead_k7  bias        tt       overhead_k7     scale  0.0199    0.0201
    overhead_off bias        tt       overhead_off    scale  0.0199    0.0201
    vref         bias        tt       vref            shift  0.0009    0.0011
    settle       settling    tt       settle_3to0     shift  0.99      1.01
    tight        settling    tt       tight_2to3      shift  0.99      1.01
} {
    foreach side {high low} sign {1 -1} {
        foreach edge {inside past} amount [list $inside $past] {
            set amount [expr {$sign * $amount}]
            if {$action eq "scale"} {
                set amount [expr {1.0 + $amount}]
            }
            write_case ${name}_${edge}_$side [list [list $bench $corner]] [list $bench $action $figure $amount]
        }
    }
}

# off leakage 1.5 % up and a settling time 0.5 us down, for the hand figures
write_case hand {{leakage ff_hot} settling} {leakage set off_leakage 6.0870260500e+00} \
    {settling set settle_2to0 3.0137000000e+01} {settling set tight_2to0 3.1749000000e+01}

# RC's 5.128 pA of extra shunt current at tt, at every floor and ff corner
write_case shunts {leakage {leakage ss_cold} {leakage ff_85}} \
    {leakage shift off_leakage_k0 0.005128} {leakage shift off_leakage_k8 0.005128} \
    {leakage shift off_leakage 0.005128}

# a negative C value, where RC reads 1 % more leakage out of OUT
write_case negative    {{leakage ff_hot}} {leakage set off_leakage_k0 -5.0000000000e+00}
write_case negative_rc {{leakage ff_hot}} {leakage set off_leakage_k0 -5.0500000000e+00}

# level 3 twice its bound, and a settling time 1.5 times its bound
write_case miss_levels levels {levels scale i_3 1.0002}
write_case miss_settling settling {settling shift settle_1to3 1.5}

# the study's long copy of a bench, with the rules of its deck
dict set base levels_long [dict get $base levels]
write_case long        levels_long {levels_long scale i_3 1.0}
write_case long_miss   levels_long {levels_long scale i_3 1.0002}

write_case missing    levels     {levels drop i_4}
write_case repeated   compliance {compliance repeat compliance_k3}
write_case garbled    levels     {levels set i_5 3.1.98411949e-06}
write_case fallback_c levels     {levels fallback i_3}
write_case fallback_rc leakage   {leakage fallback gmin_change}
write_case zero       levels     {levels set i_2 0.0}

# runs that did not finish, the settling run cut inside 3.0100000000e+01
write_case cut_number   {levels settling} {levels cut i_8} {settling cut settle_4to3}
write_case cut_analysis levels     {levels stop i_7}
write_case unended      compliance {compliance unended}

# figures that cannot be negative
write_case negative_level      levels     {levels set i_5 -3.1998411949e-06}
write_case negative_compliance compliance {compliance set compliance_k3 -3.7239282831e-02}
write_case negative_settle     settling   {settling set settle_2to3 -2.7194800000e+01}
write_case no_vref    bias       {bias drop vref}

# a floor corner without its figure, and the settling figures of the deck
# before tight_*: one step missing, one garbled, and none at all
write_case floor_missing {{leakage ss_cold}} {leakage drop off_leakage_k8}
write_case floor_garbled {{leakage ss_cold}} {leakage set off_leakage 1.36.10238804e-02}
write_case tight_missing   settling {settling drop tight_2to3}
write_case tight_garbled   settling {settling set tight_3to0 3.8.671e+01}
set drops {}
foreach {step value tight} $settle {
    lappend drops [list settling drop tight_$step] [list settling drop tight_last_$step]
}
write_case no_tight settling {*}$drops
