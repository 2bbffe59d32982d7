# ------------------------------------------------------------------------------
# test_channel.tcl    channel track assignment
# ------------------------------------------------------------------------------

source [file join $::root tcl channel.tcl]

# A span's metal 3 runs 0.20 um past its outer vias, so two nets whose
# points lie d apart keep d - 0.40 um of metal 3 between them.
test channel_gap_at_limit {
    set tracks [channel::tracks {a {0 1} b {1.70 3}}]
    expect {[dict get $tracks a] == 0 && [dict get $tracks b] == 0} $tracks
}

test channel_gap_just_past {
    set tracks [channel::tracks {a {0 1} b {1.695 3}}]
    expect {[dict get $tracks a] == 0 && [dict get $tracks b] == 1} $tracks
}

# Overlapping nets take separate tracks, and a later net drops to the
# lowest track that is free again.
test channel_lowest_free_track {
    set tracks [channel::tracks {a {0 10} b {1 2} c {3 4} d {11 12}}]
    expect {$tracks eq "a 0 b 1 c 1 d 0"} $tracks
}

test channel_order_independent {
    set first  [channel::tracks {a {0 10} b {1 2} c {3 4} d {11 12}}]
    set second [channel::tracks {d {12 11} c {4 3} b {2 1} a {10 0}}]
    foreach net {a b c d} {
        expect {[dict get $first $net] == [dict get $second $net]} "$first / $second"
    }
}

# Two nets starting at one x: the name decides, so a rebuild is identical.
test channel_tie_by_name {
    expect {[channel::tracks {b {0 1} a {0 2}}] eq "a 0 b 1"}
    expect {[channel::tracks {a {0 2} b {0 1}}] eq "a 0 b 1"}
}

test channel_span_and_track {
    expect {[channel::span {3.5 1.25 2}] eq "1.05 3.7"}
    lassign [channel::track 10.0 2] y1 y2
    expect {[near $y1 11.40 1e-9] && [near $y2 11.74 1e-9]} "$y1 $y2"
}

test channel_refusals {
    expect_error "*no nets*" {channel::tracks {}}
    expect_error "*no nets*" {channel::tracks {a}}
    expect_error "*net a has 1 point*" {channel::tracks {a {1.0}}}
    expect_error "*'x1' that is not a number*" {channel::tracks {a {0 x1}}}
    expect_error "*' 2' that is not a number*" {channel::tracks [list a [list 0 " 2"]]}
    expect_error "*two points at one x*" {channel::tracks {a {1 1.0}}}
}
