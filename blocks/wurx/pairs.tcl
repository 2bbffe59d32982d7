# ------------------------------------------------------------------------------
# pairs.tcl    test pairs of the matched-pair tiler
# ------------------------------------------------------------------------------

namespace eval wurx {
    # pair: finger, dummy, pattern file, nets
    variable pairs {
        tiars_pair_n {
            finger  tiars_nfinger
            dummy   tiars_nfinger_dummy
            pattern blocks/wurx/tiars_pair_n.pattern
            nets    {A {D DA G GA S SA} B {D DB G GB S SB} bulk VSS}
        }
        tiars_pair_p {
            finger  tiars_pfinger
            dummy   tiars_pfinger_dummy
            pattern blocks/wurx/tiars_pair_p.pattern
            nets    {A {D DA G GA S SA} B {D DB G GB S SB} bulk VDD}
        }
    }
}

proc wurx::pair {cell key} {
    variable pairs
    if {![dict exists $pairs $cell]} {
        error "wurx: $cell is not a test pair ([join [dict keys $pairs] {, }])"
    }
    dict get $pairs $cell $key
}
