# ------------------------------------------------------------------------------
# test_taps.tcl    tap ring cells and segment placement
# ------------------------------------------------------------------------------

source [file join $::root tcl ring.tcl]

# joint overlaps in grid units, corner to corner along the side
proc taps_joints {length offsets} {
    set end 0
    set joints {}
    foreach offset $offsets {
        set start [expr {round($offset * 200)}]
        lappend joints [expr {$end - $start}]
        set end [expr {$start + 200}]
    }
    lappend joints [expr {$end - round($length * 200)}]
    return $joints
}

# ==============================================================================
# Segment offsets
# ==============================================================================

test taps_offsets_empty_side {
    expect {[ring::offsets 0] eq ""}
    expect {[ring::offsets 0.000] eq ""}
}

test taps_offsets_multiples {
    expect {[ring::offsets 1] eq "0.000"}
    expect {[ring::offsets 2.00] eq "0.000 1.000"}
    expect {[ring::offsets 5] eq "0.000 1.000 2.000 3.000 4.000"}
}

test taps_offsets_one_more_segment {
    expect {[llength [ring::offsets 0.995]] == 1}
    expect {[llength [ring::offsets 1.005]] == 2}
    expect {[llength [ring::offsets 1.995]] == 2}
    expect {[llength [ring::offsets 2.005]] == 3}
}

# one grid step of side: the two corner joints share 0.995 um of excess
test taps_offsets_largest_lap {
    expect {[ring::offsets 0.005] eq "-0.500"}
    expect {[taps_joints 0.005 [ring::offsets 0.005]] eq "100 99"}
    expect {[taps_joints 0.49 [ring::offsets 0.49]] eq "51 51"}
    expect {[taps_joints 1.005 [ring::offsets 1.005]] eq "67 66 66"}
}

test taps_offsets_every_length {
    for {set units 0} {$units <= 4000} {incr units} {
        set length [format %.3f [expr {$units / 200.0}]]
        set offsets [ring::offsets $length]
        set count [expr {($units + 199) / 200}]
        expect {[llength $offsets] == $count} "$length um: [llength $offsets] segments, not $count"
        if {$count == 0} {
            continue
        }
        foreach offset $offsets {
            set scaled [expr {$offset * 200}]
            expect {abs($scaled - round($scaled)) < 1e-6} "$length um: offset $offset off the grid"
        }
        set joints [taps_joints $length $offsets]
        set bound [expr {(200 * $count - $units + $count) / ($count + 1)}]
        foreach lap $joints {
            expect {$lap >= 0} "$length um: gap at a joint ($joints)"
            expect {$lap <= 100} "$length um: joint over 0.50 um ($joints)"
        }
        expect {[tcl::mathfunc::max {*}$joints] == $bound} "$length um: largest joint of $joints is not $bound"
    }
}

test taps_offsets_negative {
    expect_error "*-0.005 um is negative*" {ring::offsets -0.005}
    expect_error "*negative*" {ring::offsets -1}
}

test taps_offsets_off_grid {
    expect_error "*0.0025 um is off the 0.005 um grid*" {ring::offsets 0.0025}
    expect_error "*off the 0.005 um grid*" {ring::offsets 1.0001}
    expect_error "*off the 0.005 um grid*" {ring::offsets 20.004}
    expect {[ring::offsets 20.005] ne ""}
}

test taps_offsets_too_long {
    expect_error "*10000.005 um is longer than 10000 um*" {ring::offsets 10000.005}
    expect {[llength [ring::offsets 10000]] == 10000}
}

test taps_offsets_not_a_number {
    foreach bad {abc "" 1um " 1" Inf NaN 0x10 1,5 {1 2}} {
        expect_error "*is not a number*" [list ring::offsets $bad]
    }
}

test taps_kind_unknown {
    expect_error "*tap kind 'q' is not n or p*" {ring::segment q}
    expect_error "*tap kind '' is not n or p*" {ring::corner ""}
}

# ==============================================================================
# Generators
# ==============================================================================

foreach {taps_cell taps_pin} {
    tiars_ntap_seg    VDD
    tiars_ntap_corner VDD
    tiars_ptap_seg    VSS
    tiars_ptap_corner VSS
} {
    test taps_generate_$taps_cell [list apply {{cell pin} {
        set text [generated $cell]
        expect {[regexp "rlabel metal1 \[-0-9 \]+ $pin\nport 1 " $text]} "$cell: no $pin port on metal1"
        expect {[string match "*<< viali >>*" $text]} "$cell: no mcon"
        expect {[string match "*<< ?subdiffcont >>*" $text]} "$cell: no tap contact"
        expect {[string match "*<< nwell >>*" $text] == [string match tiars_n* $cell]} "$cell: n-well wrong"
    }} $taps_cell $taps_pin]
}
