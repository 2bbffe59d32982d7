# ------------------------------------------------------------------------------
# test_rxhp.tcl    res_xhigh_po segment layout, bench and hand figure
# ------------------------------------------------------------------------------

source [file join $::root hand hand_rxhp.tcl]
source [file join $::root measure figures.tcl]

# drawn body {length width} in um, from the one xpolyres rectangle of a .mag
proc rxhp_body {path} {
    set file [open $path r]
    set lines [split [read $file] \n]
    close $file
    set start [lsearch -exact $lines "<< xpolyres >>"]
    if {$start < 0} {
        error "rxhp: no resistor body in $path"
    }
    set rects {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {![string match "rect *" $line]} {
            break
        }
        lappend rects [lrange $line 1 4]
    }
    if {[llength $rects] != 1} {
        error "rxhp: [llength $rects] body rectangles in $path"
    }
    lassign [lindex $rects 0] x1 y1 x2 y2
    return [list [expr {($y2 - $y1) / 200.0}] [expr {($x2 - $x1) / 200.0}]]
}

# ==============================================================================
# Generator
# ==============================================================================

test rxhp_generate {
    set text [generated tiars_rxhp_seg]
    set path [file join $::root build tests generate_tiars_rxhp_seg tiars_rxhp_seg.mag]
    foreach {name number} {A 1 B 2 SUB 3} {
        expect {[regexp "rlabel metal1 \[^\n\]* $name\nport $number " $text]} "no metal1 port $name"
    }
    lassign [rxhp_body $path] length width
    expect {[near $length 13.43 1e-9]} "body length $length um"
    expect {[near $width 0.35 1e-9]} "body width $width um"
}

# ==============================================================================
# Hand figure
# ==============================================================================

test rxhp_hand_value {
    set parts [hand::rxhp_parts 13.43 0.35]
    expect {[near [dict get $parts body] [expr {2000 * 13.5308 / 0.271152}] 1e-6]}
    expect {[near [dict get $parts heads] [expr {2 * 188.2 / 1.681152}] 1e-9]}
    expect {[near [hand::rxhp_resistance 13.43 0.35] 100026.219 0.001]}
}

test rxhp_hand_stated {
    set r [hand::rxhp_resistance 13.43 0.35]
    expect {[hand::rxhp_stated 13.43 0.35 25] == $r}
    set parts [hand::rxhp_parts 13.43 0.35]
    set body [dict get $parts body]
    set heads [dict get $parts heads]
    expect {[near [hand::rxhp_stated 13.43 0.35 -40] [expr {$body * 1.1719575 + $heads * 0.973025}] 1e-6]}
    expect {[near [hand::rxhp_stated 13.43 0.35 125] [expr {$body * 0.78 + $heads * 0.827}] 1e-6]}
}

test rxhp_hand_limits {
    expect {[hand::rxhp_resistance 0.005 0.35] > 0}
    expect_error "*length must be positive*" {hand::rxhp_resistance 0 0.35}
    expect_error "*length must be positive*" {hand::rxhp_resistance -1 0.35}
    expect {[hand::rxhp_resistance 13.43 0.35] > 0}
    expect_error "*under the 0.35 um minimum*" {hand::rxhp_resistance 13.43 0.345}
    expect_error "*under the 0.35 um minimum*" {hand::rxhp_resistance 13.43 0}
    expect_error "*under the 0.35 um minimum*" {hand::rxhp_resistance 13.43 -0.35}
}

test rxhp_hand_garbled {
    expect_error "*length 'abc' is not a number*" {hand::rxhp_resistance abc 0.35}
    expect_error "*width '' is not a number*" {hand::rxhp_resistance 13.43 ""}
    expect_error "*width '0.35um' is not a number*" {hand::rxhp_parts 13.43 0.35um}
    expect_error "*temperature 'warm' is not a number*" {hand::rxhp_stated 13.43 0.35 warm}
    expect_error "*wrong # args*" {hand::rxhp_stated 13.43 0.35}
}

# ==============================================================================
# Bench at tt
# ==============================================================================

# one run serves both tests below
set ::rxhp_tt {}
test rxhp_bench_runs {
    set ::rxhp_tt [figures::simulate rxhp tt]
}

test rxhp_bench_tt {
    lassign [rxhp_body [file join $::root build mag tiars_rxhp_seg.mag]] length width
    set figures $::rxhp_tt
    set r_27 [expr {[figures::get $figures r_27] * 1e3}]
    expect {[figures::agree $r_27 [hand::rxhp_resistance $length $width] 0.10]} "R $r_27 Ohm"
    expect {[figures::agree $r_27 100e3 0.005]} "R $r_27 Ohm is not 100 kOhm within 0.5 %"
    foreach {name temperature} {r_stated_m40 -40 r_stated_125 125} {
        set stated [expr {[figures::get $figures $name] * 1e3}]
        set hand [hand::rxhp_stated $length $width $temperature]
        expect {[figures::agree $stated $hand 0.02]} "$name $stated Ohm against $hand Ohm"
    }
    foreach name {m40 27 125} {
        set volts [expr {6.4e-3 * [figures::get $figures r_stated_$name]}]
        expect {[figures::agree [figures::get $figures v6_$name] $volts 1e-4]} "v6_$name"
    }
}

# The kit's ngspice model applies no coefficient to the body. Should a kit
# update change that, this fails and the datasheet's statement must go.
test rxhp_model_flat {
    set figures $::rxhp_tt
    set r_27 [figures::get $figures r_27]
    foreach name {r_m40 r_125} {
        expect {[figures::agree [figures::get $figures $name] $r_27 0.001]} "$name moved"
    }
}
