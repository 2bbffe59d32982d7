# ------------------------------------------------------------------------------
# test_gates.tcl    logic gate cells and their row interface
# ------------------------------------------------------------------------------

source [file join $::root tcl gates.tcl]

set ::gates_text [dict create]
foreach cell [dict keys $gates::cells] {
    dict set ::gates_text $cell [generated $cell]
}

proc gates_read {path} {
    set file [open $path r]
    set text [read $file]
    close $file
    return $text
}

# Rectangles of each layer section in um, as {layer {x1 y1 x2 y2} ...}
proc gates_rects {text} {
    if {![string match "*\nmagscale 1 2\n*" $text]} {
        error "the layout is not at magscale 1 2"
    }
    set rects {}
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {$layer ni {labels end} && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            lappend rects $layer [lmap value [list $x1 $y1 $x2 $y2] {expr {$value / 200.0}}]
        }
    }
    return $rects
}

# Labels in um with their port numbers, as {name {layer x1 y1 x2 y2 port} ...}
proc gates_labels {text} {
    set labels {}
    foreach {- layer x1 y1 x2 y2 name port} [regexp -all -inline -line \
            {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)\nport (\d+) } $text] {
        set rect [lmap value [list $x1 $y1 $x2 $y2] {expr {$value / 200.0}}]
        lappend labels $name [list $layer {*}$rect $port]
    }
    return $labels
}

proc gates_same {a b} {
    expr {abs($a - $b) < 1e-6}
}

# ==============================================================================
# Views and layout
# ==============================================================================

test gates_views_are_committed {
    dict for {cell text} $::gates_text {
        set committed [gates_read [file join $::root cells $cell.mag]]
        expect {$committed eq $text} "cells/$cell.mag differs from its generator's output"
    }
}

# Each pin's metal 1 pad is the one that tcl/gates.tcl places, and holds the
# decoder's via1 with 0.03 um of metal 1 around it
test gates_pins {
    lassign $gates::pin_y pin_y1 pin_y2
    set middle [expr {($pin_y1 + $pin_y2) / 2.0}]
    dict for {cell text} $::gates_text {
        set labels [gates_labels $text]
        dict for {pin x} [dict get $gates::cells $cell pins] {
            expect {[dict exists $labels $pin]} "$cell: no label $pin"
            lassign [dict get $labels $pin] layer x1 y1 x2 y2
            expect {$layer eq "metal1"} "$cell: $pin is on $layer"
            expect {[gates_same $x1 [expr {$x - 0.16}]] && [gates_same $x2 [expr {$x + 0.16}]]} "$cell: $pin spans x $x1 to $x2"
            expect {[gates_same $y1 $pin_y1] && [gates_same $y2 $pin_y2]} "$cell: $pin spans y $y1 to $y2"
            set reach [expr {0.13 + 0.03 - 1e-6}]
            expect {$x1 <= $x - $reach && $x2 >= $x + $reach && $y1 <= $middle - $reach && $y2 >= $middle + $reach} \
                "$cell: the pad of $pin does not hold a via1 with its enclosure"
        }
    }
}

test gates_rails {
    dict for {cell text} $::gates_text {
        set labels [gates_labels $text]
        set width [dict get $gates::cells $cell width]
        foreach {name rail} [list VSS $gates::vss_rail VDD $gates::vdd_rail] {
            expect {[dict exists $labels $name]} "$cell: no label $name"
            lassign [dict get $labels $name] layer x1 y1 x2 y2
            expect {$layer eq "metal1"} "$cell: $name is on $layer"
            expect {[gates_same $x1 0] && [gates_same $x2 $width]} "$cell: $name spans x $x1 to $x2, not the width"
            expect {[gates_same $y1 [lindex $rail 0]] && [gates_same $y2 [lindex $rail 1]]} "$cell: $name spans y $y1 to $y2"
        }
        expect {[gates_same [lindex $gates::vss_rail 0] 0]} "VSS rail is not at the bottom"
        expect {[gates_same [lindex $gates::vdd_rail 1] $gates::height]} "VDD rail is not at the top"
    }
}

# Port numbers follow the subckt's order
test gates_port_order {
    dict for {cell text} $::gates_text {
        set schematic [gates_read [file join $::root cells $cell.spice]]
        expect {[regexp -line "^\\.subckt $cell (.*)$" $schematic -> ports]} "$cell.spice has no subckt line"
        set labels [gates_labels $text]
        set index 0
        foreach port $ports {
            incr index
            expect {[dict exists $labels $port]} "$cell: no label $port"
            expect {[lindex [dict get $labels $port] end] == $index} "$cell: $port is port [lindex [dict get $labels $port] end], not $index"
        }
        expect {[dict size $labels] == [llength $ports]} "$cell: labels [dict keys $labels] against ports $ports"
    }
}

# The cell fills its outline, with the well across the whole width
test gates_outline_and_well {
    dict for {cell text} $::gates_text {
        set width [dict get $gates::cells $cell width]
        set xs {}
        set ys {}
        set wells {}
        foreach {layer rect} [gates_rects $text] {
            lassign $rect x1 y1 x2 y2
            lappend xs $x1 $x2
            lappend ys $y1 $y2
            if {$layer eq "nwell"} {
                lappend wells $rect
            }
        }
        expect {[gates_same [tcl::mathfunc::min {*}$xs] 0] && [gates_same [tcl::mathfunc::max {*}$xs] $width]} "$cell: x runs $xs"
        expect {[gates_same [tcl::mathfunc::min {*}$ys] 0] && [gates_same [tcl::mathfunc::max {*}$ys] $gates::height]} "$cell: outline is not the row height"
        expect {[llength $wells] == 1} "$cell: wells $wells"
        lassign $gates::well well_y1 well_y2
        set expected [lmap value [list 0 $well_y1 $width $well_y2] {format %.3f $value}]
        expect {[lmap value [lindex $wells 0] {format %.3f $value}] eq $expected} "$cell: well [lindex $wells 0]"
    }
}

# Nothing above metal 1, and no shape but the rails and well nearer a side
# edge than half its layer's spacing, so that cells abut in any order
test gates_edges_and_layers {
    set clearance {
        ndiff 0.135 pdiff 0.135 nmos 0.135 pmoshvt 0.135 ndiffc 0.135 pdiffc 0.135
        psubdiff 0.135 nsubdiff 0.18 psubdiffcont 0.135 nsubdiffcont 0.18
        poly 0.105 polycont 0.105 locali 0.085 viali 0.085 metal1 0.07
    }
    dict for {cell text} $::gates_text {
        set width [dict get $gates::cells $cell width]
        foreach {layer rect} [gates_rects $text] {
            expect {![regexp {^(metal[2-5]|via[1-4]|m[2-5]contact)$} $layer]} "$cell: holds $layer"
            if {$layer eq "nwell"} {
                continue
            }
            expect {[dict exists $clearance $layer]} "$cell: unexpected layer $layer"
            lassign $rect x1 y1 x2 y2
            if {$layer eq "metal1"} {
                set on_rail 0
                foreach rail [list $gates::vss_rail $gates::vdd_rail] {
                    if {$y1 >= [lindex $rail 0] - 1e-6 && $y2 <= [lindex $rail 1] + 1e-6} {
                        set on_rail 1
                    }
                }
                if {$on_rail} {
                    continue
                }
            }
            set gap [dict get $clearance $layer]
            expect {$x1 >= $gap - 1e-6 && $x2 <= $width - $gap + 1e-6} "$cell: $layer $rect is nearer than $gap um to a side edge"
        }
    }
}

# ==============================================================================
# Schematics
# ==============================================================================

test gates_schematics {
    set devices {
        tiars_inv {
            {XMN  Y A VSS VSS nfet_01v8 0.52}
            {XMP  Y A VDD VDD pfet_01v8_hvt 0.84}
        }
        tiars_nand2 {
            {XMNA Y A n   VSS nfet_01v8 0.84}
            {XMNB n B VSS VSS nfet_01v8 0.84}
            {XMPA Y A VDD VDD pfet_01v8_hvt 0.84}
            {XMPB Y B VDD VDD pfet_01v8_hvt 0.84}
        }
        tiars_nor2 {
            {XMNA Y A VSS VSS nfet_01v8 0.52}
            {XMNB Y B VSS VSS nfet_01v8 0.52}
            {XMPA n A VDD VDD pfet_01v8_hvt 1.26}
            {XMPB Y B n   VDD pfet_01v8_hvt 1.26}
        }
    }
    dict for {cell list} $devices {
        set text [gates_read [file join $::root cells $cell.spice]]
        set ports [expr {$cell eq "tiars_inv" ? "A Y VDD VSS" : "A B Y VDD VSS"}]
        expect {[string match "*\n.subckt $cell $ports\n*" $text]} "$cell: subckt line"
        expect {[llength [regexp -all -inline -line {^X} $text]] == [llength $list]} "$cell: device count"
        foreach device $list {
            lassign $device name d g s b kind w
            set pattern "^$name\\s+$d\\s+$g\\s+$s\\s+$b\\s+sky130_fd_pr__${kind}\\s+w=$w\\s+l=0.15$"
            expect {[regexp -line $pattern $text]} "$cell: no line $device"
        }
    }
}

# ==============================================================================
# Interface check
# ==============================================================================

test gates_check_accepts {
    gates::check $gates::cells
    gates::check {cell {width 1.38 pins {A 0.23 B 0.69 Y 1.15}}}
}

test gates_check_refuses_close_pins {
    expect_error "*pins A at 0.23 um and Y at 0.685 um are nearer than 0.46 um*" {
        gates::check {cell {width 1.38 pins {A 0.23 Y 0.685}}}
    }
    expect_error "*pins Y at 0.69 um and B at 1.145 um*" {
        gates::check {cell {width 1.38 pins {A 0.23 B 1.145 Y 0.69}}}
    }
}

test gates_check_refuses_edge_pins {
    expect_error "*pin A at 0.225 um is nearer than 0.23 um to an edge*" {
        gates::check {cell {width 1.38 pins {A 0.225 Y 0.69}}}
    }
    expect_error "*pin Y at 1.155 um is nearer than 0.23 um to an edge*" {
        gates::check {cell {width 1.38 pins {A 0.23 Y 1.155}}}
    }
    expect_error "*pin Y at 1.50 um lies outside the width of 1.38 um*" {
        gates::check {cell {width 1.38 pins {A 0.23 Y 1.50}}}
    }
    expect_error "*pin A at -0.1 um lies outside*" {
        gates::check {cell {width 1.38 pins {A -0.1 Y 0.69}}}
    }
}

test gates_check_refuses_garbled {
    expect_error "*not a dict*" {gates::check {tiars_inv}}
    expect_error "*tiars_inv: * is not a dict of width and pins*" {gates::check {tiars_inv {width 1.73}}}
    expect_error "*tiars_inv: pins * is not a dict of pin names and x*" {gates::check {tiars_inv {width 1.73 pins {A}}}}
    expect_error "*tiars_inv: pins * is not a dict*" {gates::check {tiars_inv {width 1.73 pins {}}}}
    expect_error "*tiars_inv pin A 'left' is not a number*" {gates::check {tiars_inv {width 1.73 pins {A left}}}}
    expect_error "*tiars_inv width 1.7325 um is off the 0.005 um grid*" {gates::check {tiars_inv {width 1.7325 pins {A 0.96}}}}
    expect_error "*width 0 um is not positive*" {gates::check {tiars_inv {width 0 pins {A 0.96}}}}
}
