# ------------------------------------------------------------------------------
# test_decoder.tcl    decoder bench, gate line loads and hand checks
# ------------------------------------------------------------------------------

source [file join $::root blocks idac gate_loads.tcl]

set ::decoder_cases     [file join $::root tests cases]
set ::decoder_bench     [file join $::root benches idac decoder.sp]
set ::decoder_loads     [file join $::root benches idac decoder_loads.inc]
set ::decoder_schematic [file join $::root blocks idac tiars_idac_decoder.spice]
set ::decoder_figures   {input_words wrong_outputs output_edges slowest_edge slowest_output g8_fall g8_rise}

# A fresh folder in build/tests whose start-up file gives ngspice one thread
proc decoder_folder {name} {
    set folder [file join $::root build tests decoder_$name]
    file delete -force $folder
    file mkdir $folder
    set file [open [file join $folder .spiceinit] w]
    puts $file "set num_threads=1"
    puts $file "set ngbehavior=hsa"
    close $file
    return $folder
}

proc decoder_read {path} {
    set file [open $path r]
    set text [read $file]
    close $file
    return $text
}

# ngspice on deck in its folder; returns {exit_code output}
proc decoder_ngspice {folder deck} {
    set file [open [file join $folder run.sp] w]
    puts -nonewline $file $deck
    close $file
    set here [pwd]
    cd $folder
    set result [run env SPICE_USERINIT_DIR=$folder ngspice -b run.sp]
    cd $here
    return $result
}

# The bench at tt and 1.8 V on a decoder schematic and a loads file, with the
# kit's models and the gates' schematics in place of what signoff supplies;
# returns {exit_code output}
proc decoder_run {name schematic loads} {
    set folder [decoder_folder $name]
    set library [kit::library]
    set lines [split [decoder_read $::decoder_bench] \n]

    set includes [lsearch -all -regexp $lines {^\.include\s+decoder_loads\.inc\s*$}]
    if {[llength $includes] != 1} {
        error "decoder.sp has [llength $includes] includes of decoder_loads.inc, 1 expected"
    }
    lset lines [lindex $includes 0] ".include \"$loads\""

    set header [list ".lib \"$library\" tt" ".temp 27" ".param vdd=1.8"]
    foreach cell {tiars_inv tiars_nand2 tiars_nor2} {
        lappend header ".include \"[file join $::root cells $cell.spice]\""
    }
    lappend header ".include \"$schematic\""
    decoder_ngspice $folder [join [list [lindex $lines 0] {*}$header {*}[lrange $lines 1 end]] \n]
}

# The bench's figures, each printed exactly once, after a clean run
proc decoder_figures {code output} {
    expect {$code == 0} "ngspice exit $code: [string range $output end-2000 end]"
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M} $line] || [string match "*simulation(s) aborted*" $line]} {
            error "ngspice: $line"
        }
    }
    set figures [dict create]
    foreach name $::decoder_figures {
        set found [regexp -all -inline -line "^$name = (\\S+)\$" $output]
        if {[llength $found] != 2} {
            error "$name printed [expr {[llength $found] / 2}] times, once expected"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value]} {
            error "$name = '$value' is not a number"
        }
        dict set figures $name $value
    }
    return $figures
}

# A bench that fails: no figure at all, and never a count of 0
proc decoder_refused {code output} {
    expect {$code != 0} "ngspice exit 0 on a bad input"
    expect {![regexp -line {^wrong_outputs = } $output]} "a count was printed: [string range $output end-600 end]"
}

# The committed loads, in farads by line
proc decoder_loads {path} {
    set loads [dict create]
    foreach line [lrange [split [string trim [decoder_read $path]] \n] 1 end] {
        if {![regexp {^\.param load_(g[0-8]) = ([0-9]+)f$} $line -> name femtofarads]} {
            error "unparsed line '$line' in $path"
        }
        dict set loads [string toupper $name] [expr {$femtofarads * 1e-15}]
    }
    return $loads
}

# The real decoder and loads are run once and shared by the tests below.
set ::decoder_nominal {}
proc decoder_nominal {} {
    if {$::decoder_nominal eq ""} {
        set ::decoder_nominal [decoder_figures {*}[decoder_run nominal $::decoder_schematic $::decoder_loads]]
    }
    return $::decoder_nominal
}

# ==============================================================================
# Truth table
# ==============================================================================

# 88 edges: 9 on each EN edge, and 8 8 7 7 6 6 5 5 4 4 3 3 2 1 1 on the
# code changes with EN high
test decoder_schematic_right {
    set figures [decoder_nominal]
    expect {[dict get $figures input_words] == 32} "[dict get $figures input_words] words driven"
    expect {[dict get $figures wrong_outputs] == 0} "[dict get $figures wrong_outputs] wrong outputs"
    expect {[dict get $figures output_edges] == 88} "[dict get $figures output_edges] edges"
    expect {[dict get $figures slowest_output] == 8} "slowest on G[dict get $figures slowest_output]"
}

# Only G5 at code 5 with EN high is wrong.
test decoder_miswired_counted {
    set figures [decoder_figures {*}[decoder_run miswired [file join $::decoder_cases decoder_miswired.spice] $::decoder_loads]]
    expect {[dict get $figures input_words] == 32}
    expect {[dict get $figures wrong_outputs] == 1} "[dict get $figures wrong_outputs] wrong outputs, 1 expected"
}

# ==============================================================================
# Missing and garbled inputs
# ==============================================================================

test decoder_loads_without_g8 {
    decoder_refused {*}[decoder_run no_g8 $::decoder_schematic [file join $::decoder_cases decoder_loads_no_g8.inc]]
}

test decoder_loads_garbled {
    decoder_refused {*}[decoder_run garbled $::decoder_schematic [file join $::decoder_cases decoder_loads_garbled.inc]]
}

test decoder_loads_without_unit {
    lassign [decoder_run no_unit $::decoder_schematic [file join $::decoder_cases decoder_loads_no_unit.inc]] code output
    decoder_refused $code $output
    expect {[string match "*the load of G8, 1335 F, lies outside 10 fF to 10 pF*" $output]} [string range $output end-600 end]
}

test decoder_loads_missing_file {
    decoder_refused {*}[decoder_run missing $::decoder_schematic [file join $::decoder_cases decoder_loads_nokit.inc]]
}

# ==============================================================================
# Slowest edge
# ==============================================================================

test decoder_slowest_heavy_g3 {
    set figures [decoder_figures {*}[decoder_run heavy_g3 $::decoder_schematic [file join $::decoder_cases decoder_loads_heavy_g3.inc]]]
    expect {[dict get $figures wrong_outputs] == 0}
    expect {[dict get $figures slowest_output] == 3} "slowest on G[dict get $figures slowest_output], G3 expected"
    expect {[dict get $figures slowest_edge] > 2 * [dict get $figures g8_rise]} "slowest [dict get $figures slowest_edge] ns"
}

test decoder_slowest_heavy_g5 {
    set figures [decoder_figures {*}[decoder_run heavy_g5 $::decoder_schematic [file join $::decoder_cases decoder_loads_heavy_g5.inc]]]
    expect {[dict get $figures wrong_outputs] == 0}
    expect {[dict get $figures slowest_output] == 5} "slowest on G[dict get $figures slowest_output], G5 expected"
    expect {[dict get $figures slowest_edge] > 2 * [dict get $figures g8_rise]} "slowest [dict get $figures slowest_edge] ns"
}

# ==============================================================================
# Gate line load generator
# ==============================================================================

proc gate_loads_run {name netlist} {
    set folder [decoder_folder gate_loads_$name]
    set output [file join $folder decoder_loads.inc]
    lassign [run tclsh [file join $::root blocks idac gate_loads.tcl] $netlist $output] code message
    return [list $code $message $output]
}

proc gate_loads_fails {pattern name netlist} {
    lassign [gate_loads_run $name $netlist] code message output
    expect {$code == 1} "exit $code, 1 expected: $message"
    expect {[string match "gate loads failed: $pattern" $message]} "reason '$message' does not match '$pattern'"
    expect {![file exists $output]} "a loads file was written"
}

# Capacitors alone: each load is the sum of the capacitors on its line, with
# the other lines and pins held by sources
test gate_loads_capacitor_sums {
    set netlist [file join $::decoder_cases gate_loads_core.spice]
    lassign [gate_loads_run sums $netlist] code message output
    expect {$code == 0} "exit $code: $message"
    set expected "* Generated by blocks/idac/gate_loads.tcl from $netlist. Do not edit.\n"
    foreach {line femtofarads} {g0 100 g1 110 g2 120 g3 130 g4 140 g5 150 g6 160 g7 70 g8 1050} {
        append expected ".param load_$line = ${femtofarads}f\n"
    }
    expect {[decoder_read $output] eq $expected} "got:\n[decoder_read $output]"
}

test gate_loads_garbled_capacitor {
    gate_loads_fails "*gate_loads_garbled.spice line 7: capacitor Cw3 value 'one' is not a number" garbled \
        [file join $::decoder_cases gate_loads_garbled.spice]
}

test gate_loads_no_wiring_on_g8 {
    gate_loads_fails "*gate_loads_no_g8.spice has no wiring capacitor on G8*" no_g8 \
        [file join $::decoder_cases gate_loads_no_g8.spice]
}

test gate_loads_ports {
    gate_loads_fails "*gate_loads_ports.spice: tiars_idac_core has the ports G7 G6 * VDD, not VDD VSS IREF OUT G0 *" ports \
        [file join $::decoder_cases gate_loads_ports.spice]
}

test gate_loads_missing_netlist {
    gate_loads_fails "no netlist *gate_loads_nokit.sp" missing [file join $::decoder_cases gate_loads_nokit.sp]
}

test gate_loads_ngspice_error {
    gate_loads_fails "*ngspice*" nokit [file join $::decoder_cases gate_loads_nokit.spice]
}

test gate_loads_usage {
    lassign [run tclsh [file join $::root blocks idac gate_loads.tcl] [file join $::decoder_cases gate_loads_core.spice]] code message
    expect {$code == 2} "exit $code, 2 expected"
    expect {$message eq "usage: tclsh blocks/idac/gate_loads.tcl NETLIST OUTPUT"} $message
}

test gate_loads_log_refused {
    set good ""
    foreach line $gate_loads::lines {
        append good "load $line on 3e-13\nload $line off 2e-13\n"
    }
    expect {[dict get [gate_loads::parse $good log] G8] == 3e-13}
    expect_error "no off load of G8 in log" [list gate_loads::parse [string map {"load G8 off 2e-13\n" ""} $good] log]
    expect_error "unparsed line 'load G8 off 2e-1x'*" [list gate_loads::parse [string map {"G8 off 2e-13" "G8 off 2e-1x"} $good] log]
    expect_error "unparsed line 'load G9 off 2e-13'*" [list gate_loads::parse "$good\nload G9 off 2e-13" log]
    expect_error "G8 on read twice*" [list gate_loads::parse "$good\nload G8 on 3e-13" log]
    expect_error "G8 off load of -2e-13 F*" [list gate_loads::parse [string map {"G8 off 2e-13" "G8 off -2e-13"} $good] log]
    expect_error "G8 off load of NaN F*" [list gate_loads::parse [string map {"G8 off 2e-13" "G8 off NaN"} $good] log]
    expect_error "ngspice: Error: no such vector*" [list gate_loads::parse "Error: no such vector load\n$good" log]
}

# ==============================================================================
# Hand checks
# ==============================================================================

test decoder_loads_committed {
    set lines [split [string trim [decoder_read $::decoder_loads]] \n]
    expect {[lindex $lines 0] eq "* Generated by blocks/idac/gate_loads.tcl from build/extracted/tiars_idac_core.spice. Do not edit."} [lindex $lines 0]
    expect {[dict keys [decoder_loads $::decoder_loads]] eq $gate_loads::lines}
}

# Cox W L plus the overlap on both sides, from the kit's pfet_01v8: toxe
# 4.23 nm, so Cox = 3.9 x 8.854e-12 / 4.23e-9 = 8.16 fF/um2, and cgso = cgdo
# = 52.5 pF/m. One switch of 0.42 um x 0.5 um gives 1.714 fF + 0.044 fF.
test gate_loads_g8_hand {
    set netlist [file join $::root build extracted tiars_idac_core.spice]
    set wiring 0.0
    set gates 0
    foreach entry [coupling::lines $netlist] {
        set words [regexp -all -inline {\S+} [lindex $entry 1]]
        switch -glob -- [string tolower [lindex $words 0]] {
            c* {
                if {"G8" in [lrange $words 1 2]} {
                    set wiring [expr {$wiring + [coupling::farads [lindex $words 3]]}]
                }
            }
            x* {
                if {[lindex $words 2] eq "G8" && [string match "*pfet_01v8" [lindex $words 5]]} {
                    incr gates
                }
            }
        }
    }
    expect {$gates == 127} "$gates switch gates on G8, 127 expected"
    expect {$wiring > 1e-12} "[expr {$wiring * 1e15}] fF of wiring on G8"

    set cox [expr {3.9 * 8.854e-12 / 4.23e-9}]
    set gate [expr {$cox * 0.42e-6 * 0.5e-6 + 2 * 52.5e-12 * 0.42e-6}]
    set hand [expr {$wiring + $gates * $gate}]
    set generated [dict get [decoder_loads $::decoder_loads] G8]
    set ratio [expr {$generated / $hand}]
    expect {$ratio > 0.85 && $ratio < 1.15} [format "generated %.0f fF, hand %.0f fF (wiring %.0f fF), ratio %.3f" \
        [expr {$generated * 1e15}] [expr {$hand * 1e15}] [expr {$wiring * 1e15}] $ratio]
}

# R_on is V/I at Vgs = Vds = 1.8 V, the start of each edge, for the pfet of
# XG8 that IDACNO[3] turns on (G8 rising) and for its two series nfets (G8
# falling).
test decoder_g8_hand_rc {
    set folder [decoder_folder on_resistance]
    set deck "* on-resistance of the G8 driver\n.lib \"[kit::library]\" tt\n"
    append deck "vdd vdd 0 1.8\nvlow low 0 0\nvhigh high 0 1.8\n"
    append deck "xp low 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15\n"
    append deck "xa high vdd middle 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15\n"
    append deck "xb middle vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15\n"
    append deck ".control\nop\nlet rise = 1.8 / i(vlow)\nlet fall = -1.8 / i(vhigh)\n"
    append deck "echo \"r_rise = \$&rise\"\necho \"r_fall = \$&fall\"\n.endc\n.end\n"
    lassign [decoder_ngspice $folder $deck] code output
    expect {$code == 0} $output
    expect {[regexp -line {^r_rise = (\S+)$} $output -> r_rise] && [regexp -line {^r_fall = (\S+)$} $output -> r_fall]} $output

    set load [dict get [decoder_loads $::decoder_loads] G8]
    set figures [decoder_nominal]
    foreach {edge resistance} [list g8_rise $r_rise g8_fall $r_fall] {
        expect {$resistance > 1e3 && $resistance < 1e5} "$edge R_on $resistance Ohm"
        set hand [expr {log(2) * $resistance * $load * 1e9}]
        set ratio [expr {[dict get $figures $edge] / $hand}]
        expect {$ratio > 0.5 && $ratio < 2} [format "%s %.3f ns, hand %.3f ns (R_on %.0f Ohm), ratio %.2f" \
            $edge [dict get $figures $edge] $hand $resistance $ratio]
    }
}
