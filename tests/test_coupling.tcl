# ------------------------------------------------------------------------------
# test_coupling.tcl    net-to-net coupling against hand sums and Magic
# ------------------------------------------------------------------------------

source [file join $::root measure coupling.tcl]

set ::coupling_script [file join $::root measure coupling.tcl]
set ::coupling_cases  [file join $::root tests cases]

# One run of the script on a netlist in tests/cases; returns {exit_code output}
proc coupling_run {netlist args} {
    run tclsh $::coupling_script [file join $::coupling_cases $netlist] {*}$args
}

# Exit 1 and a reason matching pattern
proc coupling_fails {pattern netlist args} {
    lassign [coupling_run $netlist {*}$args] code output
    expect {$code == 1} "exit $code, 1 expected: $output"
    expect {[string match "coupling failed: $pattern" $output]} "reason '$output' does not match '$pattern'"
}

# ==============================================================================
# Hand sums
# ==============================================================================

# Cw0 A B 1.234e-15 and Cw2 B A 567a; the others touch C, D, top/A or the
# substrate
test coupling_pair_both_orders {
    lassign [coupling_run coupling_pair.spice A B] code output
    expect {$code == 0} "exit $code: $output"
    expect {$output eq "coupling A B = 1.801 fF\nsummed 2 capacitors: Cw0 Cw2"} "got: $output"
}

test coupling_pair_swapped {
    lassign [coupling_run coupling_pair.spice B A] code output
    expect {$code == 0} "exit $code: $output"
    expect {$output eq "coupling B A = 1.801 fF\nsummed 2 capacitors: Cw0 Cw2"} "got: $output"
}

test coupling_continued_line {
    lassign [coupling_run coupling_pair.spice C B] code output
    expect {$code == 0} "exit $code: $output"
    expect {$output eq "coupling C B = 0.300 fF\nsummed 1 capacitor: Cw6"} "got: $output"
}

# the bench figure line, and a figure name that is not one
test coupling_bench_figure {
    lassign [coupling_run coupling_pair.spice A B pair_ff] code output
    expect {$code == 0} "exit $code: $output"
    expect {$output eq "coupling A B = 1.801 fF\nsummed 2 capacitors: Cw0 Cw2\npair_ff = 1.801"} "got: $output"
    lassign [coupling_run coupling_pair.spice A B 2pair] code output
    expect {$code == 2} "exit $code: $output"
    lassign [coupling_run coupling_pair.spice A B pair_ff extra] code output
    expect {$code == 2} "exit $code: $output"
}

test coupling_figure_digits {
    expect {[coupling::femtofarads 2.10911e-15] eq "2.109"}
    expect {[coupling::femtofarads 2.582e-17] eq "0.0258"}
    expect {[coupling::femtofarads 6.9e-18] eq "0.00690"}
    expect {[coupling::femtofarads 9.73684e-15] eq "9.737"}
}

# ==============================================================================
# Values
# ==============================================================================

test coupling_values_taken {
    foreach {text farads} {
        1e-15     1e-15
        1.5E-16   1.5e-16
        .5f       5e-16
        2F        2e-15
        567a      5.67e-16
        0.1p      1e-13
        3n        3e-9
        4u        4e-6
        -2f      -2e-15
        7         7.0
    } {
        expect {[near [coupling::farads $text] $farads [expr {abs($farads) * 1e-12}]]} "$text read as [coupling::farads $text]"
    }
}

test coupling_values_refused {
    foreach text {one "" f 1.2.3 nan inf 0x10 1e-15F2} {
        expect_error "value '$text' *" [list coupling::farads $text]
    }
    foreach text {2meg 1m 1k 1fF 3pf 1e} {
        expect_error "value '$text' has a suffix other than a, f, p, n, u" [list coupling::farads $text]
    }
}

# ==============================================================================
# Bad input
# ==============================================================================

test coupling_missing_file {
    coupling_fails "no netlist *coupling_nokit.spice" coupling_nokit.spice A B
}

test coupling_no_subckt {
    coupling_fails "*coupling_no_subckt.spice has no .subckt line" coupling_no_subckt.spice A B
}

test coupling_no_ends {
    coupling_fails "*coupling_no_ends.spice has no .ends line" coupling_no_ends.spice A B
}

test coupling_field_count {
    coupling_fails "*coupling_fields.spice line 4: capacitor Cw1 has 5 fields, 4 expected*" coupling_fields.spice A B
    coupling_fails "*coupling_short.spice line 3: capacitor Cw0 has 3 fields, 4 expected*" coupling_short.spice A B
}

test coupling_bad_value {
    coupling_fails "*coupling_number.spice line 3: capacitor Cw0 value 'one' is not a number" coupling_number.spice A B
    coupling_fails "*coupling_value.spice line 4: capacitor Cw1 value '2meg' has a suffix other than*" coupling_value.spice A B
}

test coupling_unknown_net {
    coupling_fails "net E appears in no line of *coupling_pair.spice" coupling_pair.spice A E
    coupling_fails "net E appears in no line of *coupling_pair.spice" coupling_pair.spice E B
}

test coupling_same_net {
    coupling_fails "A is named twice*" coupling_pair.spice A A
}

# D shares a device with A but no capacitor, and only a zero-valued one with C
test coupling_no_capacitor {
    coupling_fails "no capacitor between A and D in *coupling_pair.spice" coupling_pair.spice A D
    coupling_fails "no capacitor between C and D in *coupling_pair.spice, only zero-valued Cw7" coupling_pair.spice C D
    coupling_fails "no capacitor between A and top/A in *" coupling_pair.spice A top/A
}

test coupling_usage {
    foreach arguments {{} {coupling_pair.spice} {coupling_pair.spice A} {coupling_pair.spice A B C D}} {
        lassign [run tclsh $::coupling_script {*}$arguments] code output
        expect {$code == 2} "exit $code for '$arguments', 2 expected"
        expect {[string match "usage: tclsh measure/coupling.tcl NETLIST NET_A NET_B \\\[FIGURE\\\]" $output]} "got: $output"
    }
    lassign [coupling_run coupling_pair.spice A ""] code output
    expect {$code == 2} "exit $code for an empty net, 2 expected"
}

# ==============================================================================
# Magic extraction against hand figure
# ==============================================================================

# Two metal 3 lines (um)
set ::coupling_width   0.34
set ::coupling_length  100
set ::coupling_spacing 0.36

# Sidewall {cap offset} of defaultsidewall for layer in the extract
# section of tech, under the given style variant such as "()"
proc coupling_sidewall {tech layer variant} {
    set file [open $tech r]
    set text [read $file]
    close $file

    set inside 0
    set active {}
    set rules {}
    foreach line [split $text \n] {
        if {[regexp {^extract\s*$} $line]} {
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp {^end\s*$} $line]} {
            break
        }
        if {[regexp {^\s*variants\s+(\S+)} $line -> list]} {
            set active [split $list ,]
        } elseif {[regexp {^\s*defaultsidewall\s+(\S+)\s+\S+\s+(\S+)\s+(\S+)} $line -> types cap offset]
                && $types eq $layer && ($variant in $active || "*" in $active)} {
            lappend rules [list $cap $offset]
        }
    }
    if {[llength $rules] != 1} {
        error "[llength $rules] defaultsidewall rules for $layer under variant $variant, 1 expected"
    }
    lindex $rules 0
}

# The two lines built and extracted afresh; returns their folder
proc coupling_build_lines {} {
    set folder [file join $::root build tests coupling_lines]
    file delete -force $folder
    file mkdir $folder

    set right [expr {$::coupling_width + $::coupling_spacing}]
    set far   [expr {$right + $::coupling_width}]

    # Without "subcircuit top on" Magic writes the cell's capacitors with no
    # .subckt and .ends around them, which the script refuses.
    set script [file join $folder lines.tcl]
    set file [open $script w]
    puts $file [join [list \
        "drc off" \
        "source [file join $::root tcl paint.tcl]" \
        "load lines -silent" \
        "paint::rect metal3 0 0 $::coupling_width $::coupling_length" \
        "paint::rect metal3 $right 0 $far $::coupling_length" \
        "paint::pin A metal3 0 0 $::coupling_width $::coupling_length 1" \
        "paint::pin B metal3 $right 0 $far $::coupling_length 2" \
        "save lines" \
        "extract all" \
        "ext2spice subcircuit top on" \
        "ext2spice cthresh 0" \
        "ext2spice extresist off" \
        "ext2spice -o lines.spice" \
        "quit -noprompt"] \n]
    close $file

    lassign [run_magic $folder $script] code output
    if {$code != 0 || ![file exists [file join $folder lines.spice]]} {
        error "Magic exited $code: [string range $output end-600 end]"
    }
    return $folder
}

test coupling_magic_metal3 {
    set folder [coupling_build_lines]

    set file [open [file join $folder lines.ext] r]
    set ext [read $file]
    close $file
    expect {[regexp -line {^style (\S+?)(\([^)]*\))$} $ext -> style variant]} "no extract style in lines.ext"
    expect {[regexp -line {^cap "(?:A" "B|B" "A)" (\S+)$} $ext -> attofarads]} "no A-B cap in lines.ext"

    lassign [run tclsh $::coupling_script [file join $folder lines.spice] A B] code output
    expect {$code == 0} "exit $code: $output"
    expect {[regexp {^coupling A B = (\S+) fF\nsummed 1 capacitor: } $output -> extracted]} "got: $output"
    expect {[near $extracted [expr {$attofarads / 1000.0}] 0.0005]} "script $extracted fF, lines.ext $attofarads aF"

    # Magic's sidewall model: C = cap * length / (spacing + offset), cap in aF and offset in um
    set tech [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
    lassign [coupling_sidewall $tech allm3 $variant] cap offset
    set hand [expr {$cap * $::coupling_length / ($::coupling_spacing + $offset) / 1000.0}]
    puts [format "      metal 3 pair: extracted %s fF, hand %.3f fF (style %s%s, cap %s aF, offset %s um)" $extracted $hand $style $variant $cap $offset]
    expect {abs($extracted - $hand) <= 0.10 * $hand} "extracted $extracted fF, hand $hand fF"
}

# ==============================================================================
# AC runs against the netlist
# ==============================================================================

set ::coupling_ac_script [file join $::root measure coupling_ac.tcl]

# One comparison of tests/cases/coupling_ac_EXTRACTED.txt and _SCHEMATIC.txt
# with the 50 fF of coupling_ac_netlist.spice; returns {exit_code output}
proc coupling_ac_run {extracted schematic {netlist coupling_ac_netlist.spice}} {
    run tclsh $::coupling_ac_script [file join $::coupling_cases coupling_ac_$extracted.txt] \
        [file join $::coupling_cases coupling_ac_$schematic.txt] [file join $::coupling_cases $netlist]
}

proc coupling_ac_passes {extracted schematic error} {
    lassign [coupling_ac_run $extracted $schematic] code output
    expect {$code == 0} "exit $code: $output"
    expect {[string match "*\nwiring_error = $error" $output]} "got: $output"
}

proc coupling_ac_fails {extracted schematic pattern} {
    lassign [coupling_ac_run $extracted $schematic] code output
    expect {$code == 1} "exit $code, 1 expected: $output"
    expect {[string match $pattern $output]} "reason '$output' does not match '$pattern'"
}

# 80 fF less 30 fF against 50 fF
test coupling_ac_by_hand {
    lassign [coupling_ac_run extracted schematic] code output
    expect {$code == 0} "exit $code: $output"
    expect {$output eq "out_iref_extracted = 80.000\nout_iref_schematic = 30.000\nwiring_share = 50.000\nwiring_netlist = 50.000\nwiring_error = 0.000"} "got: $output"
}

# a share 15.02 % and 14.98 % from the netlist, on each side
test coupling_ac_limits {
    coupling_ac_fails past_high schematic "*wiring_error = 15.020\ncoupling failed: *by 15.020 %, more than 15 %"
    coupling_ac_passes inside_high schematic 14.980
    coupling_ac_fails past_low schematic "*wiring_error = -15.020\ncoupling failed: *by -15.020 %, more than 15 %"
    coupling_ac_passes inside_low schematic -14.980
}

# the runs given in the wrong order leave no positive share
test coupling_ac_swapped_runs {
    coupling_ac_fails schematic extracted "*coupling failed: the extracted run reads 30.0 fF, no more than the schematic's 80.0 fF"
}

test coupling_ac_bad_runs {
    coupling_ac_fails garbled schematic "coupling spec failed: out_iref_ac '8.0.1e1' is not a number"
    coupling_ac_fails extracted missing "coupling spec failed: out_iref_ac is missing from *coupling_ac_missing.txt"
    coupling_ac_fails twice schematic "coupling spec failed: out_iref_ac is printed more than once"
    coupling_ac_fails negative schematic "coupling spec failed: out_iref_ac = -5.0 fF in *, where a capacitance must be positive"
    coupling_ac_fails absent schematic "coupling spec failed: no file *coupling_ac_absent.txt"
}

# the extracted run of coupling_ac_by_hand cut inside out_iref_loss and
# without its end line
test coupling_ac_unfinished_runs {
    foreach kind {cut_number no_end} {
        coupling_ac_fails extracted_$kind schematic "coupling spec failed: *coupling_ac_extracted_$kind.txt stops before ngspice's end line 'Note: Simulation executed from .control section', so the run did not finish"
    }
}

test coupling_ac_no_netlist {
    lassign [coupling_ac_run extracted schematic coupling_no_subckt.spice] code output
    expect {$code == 1} "exit $code: $output"
    expect {[string match "coupling spec failed: *has no .subckt line" $output]} "got: $output"
}

test coupling_ac_usage {
    lassign [run tclsh $::coupling_ac_script] code output
    expect {$code == 2 && [string match "usage: *" $output]} "exit $code: $output"
}

# the run of make coupling, at tt
test coupling_ac_run_of_make {
    set folder [file join $::root build coupling]
    lassign [run tclsh $::coupling_ac_script [file join $folder c spec coupling tt run.log] \
        [file join $folder schematic spec coupling tt run.log] [file join $folder c netlists tiars_idac.spice]] code output
    expect {$code == 0} "exit $code: $output"
}
