#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# mc_segment.tcl    res_xhigh_po segment mismatch on the extracted cell
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] montecarlo.tcl]
source [file join [file dirname [info script]] .. hand hand_rxhp.tcl]

namespace eval mc_segment {
    # mismatch coefficients of the combined library that kit::library
    # loads (sw_mm_sky130_fd_pr__res_xhigh_po and
    # sw_mm_sky130_fd_pr__res_generic_po_head), in um and sqrt(um)
    variable body_pelgrom  0.0464
    variable head_mm       0.063

    # segment as the extraction names it, um
    variable width         0.35
    variable length        13.59
    variable drawn_length  13.43

    variable segments      10
}

# ==============================================================================
# Figures
# ==============================================================================

# sigma of one segment in %: the ratio of two segments spreads by sqrt(2)
# sigma, taken over the pairs 1/2, 3/4 ... of every sample
proc mc_segment::sigma_segment {samples} {
    set ratios {}
    dict for {seed resistances} $samples {
        if {[llength $resistances] % 2} {
            error "mc: sample $seed has an odd count of segments"
        }
        foreach {first second} $resistances {
            lappend ratios [expr {$first / $second}]
        }
    }
    lassign [mc::mean_sigma $ratios] mean sigma
    return [expr {100.0 * $sigma / $mean / sqrt(2.0)}]
}

# Hand figure in %. The body varies by body_pelgrom / sqrt(W L) and each
# head by head_mm / sqrt(W). The card draws each head apart.
proc mc_segment::hand_sigma {width length drawn_length} {
    variable body_pelgrom
    variable head_mm
    foreach {name value} [list width $width length $length drawn_length $drawn_length] {
        if {![string is double -strict $value] || !($value > 0)} {
            error "mc: $name must be a positive number, not '$value'"
        }
    }
    set parts [hand::rxhp_parts $drawn_length $width]
    set body [dict get $parts body]
    set heads [dict get $parts heads]
    set body_sigma [expr {$body * $body_pelgrom / sqrt($width * $length)}]
    set head_sigma [expr {$heads / sqrt(2.0) * $head_mm / sqrt($width)}]
    return [expr {100.0 * hypot($body_sigma, $head_sigma) / ($body + $heads)}]
}

# ==============================================================================
# Command line
# ==============================================================================

proc mc_segment::usage {} {
    return "usage: mc_segment.tcl ?-runs N? ?-workers N? ?-first SEED? ?-segment NETLIST? ?-out FOLDER?"
}

proc mc_segment::main {argv} {
    variable width
    variable length
    variable drawn_length
    variable segments
    set root [file normalize [file join [file dirname [info script]] ..]]
    set defaults [dict create \
        -runs    200 \
        -workers 2 \
        -first   1 \
        -segment [file join $root build extracted tiars_rxhp_seg.spice] \
        -out     [file join $root build mc-segment]]
    set options [mc::seed_options mc_segment [usage] $defaults $argv]
    dict with options {}
    set segment [file normalize ${-segment}]
    set out [file normalize ${-out}]
    set last [expr {${-first} + ${-runs} - 1}]

    # mismatch samples, one seed slice a worker
    if {[catch {
        set library [kit::library]
        if {![file readable $segment]} {
            error "mc: no extracted segment netlist at $segment (run make extract)"
        }
        file mkdir $out
        file delete -force {*}[glob -nocomplain -directory $out worker_*] \
            [file join $out samples.csv] [file join $out summary.txt]
        set samples [mc::run [file join $root benches cells rxhp_mc.sp] \
            [list @LIBRARY@ $library @SEGMENT@ $segment] ${-first} $last ${-workers} $out $segments]
        set sigma [sigma_segment $samples]
        set hand [hand_sigma $width $length $drawn_length]
        set mean 0.0
        dict for {seed resistances} $samples {
            foreach resistance $resistances {
                set mean [expr {$mean + $resistance}]
            }
        }
        set mean [expr {$mean / ($segments * ${-runs})}]
    } message]} {
        puts stderr $message
        exit 1
    }

    # 1 uA a segment, so the volts read are megaohms
    set header seed
    for {set index 1} {$index <= $segments} {incr index} {
        append header ",r${index}_MOhm"
    }
    set lines [list \
        "runs           = ${-runs}" \
        "seeds          = ${-first} to $last" \
        "netlist        = [file tail $segment]" \
        "segments       = $segments a sample" \
        "r_mean         = [format %.3f [expr {$mean * 1e3}]] kOhm" \
        "sigma_seg      = [format %.3f $sigma] %" \
        "sigma_seg_hand = [format %.3f $hand] %"]
    mc::write_results $out $header $samples $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    mc_segment::main $argv
}
