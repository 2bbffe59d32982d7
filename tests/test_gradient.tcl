# ------------------------------------------------------------------------------
# test_gradient.tcl    gradient bench netlist and its comparison with the map
# ------------------------------------------------------------------------------

set ::gradient_script [file join $::root measure gradient.tcl]
set ::gradient_cases  [file join $::root tests cases]
set ::gradient_map    [file join $::root blocks idac segments.map]
set ::gradient_build  [file join $::root build tests gradient]

# One comparison of tests/cases/gradient_NAME.txt with a map; returns
# {exit_code output}
proc gradient_compare {name {map ""}} {
    if {$map eq ""} {
        set map $::gradient_map
    }
    run tclsh $::gradient_script compare $map [file join $::gradient_cases gradient_$name.txt]
}

proc gradient_passes {name} {
    lassign [gradient_compare $name] code output
    expect {$code == 0} "exit $code: $output"
    return $output
}

proc gradient_fails {name pattern} {
    lassign [gradient_compare $name] code output
    expect {$code == 1} "exit $code, 1 expected: $output"
    expect {[string match $pattern $output]} "'$output' does not match '$pattern'"
    return $output
}

# {simulated map gap} of one level line of a comparison
proc gradient_level {output case level} {
    set pattern [format {^%s +level %d simulated (\S+) %% map (\S+) %% gap (\S+) %%$} $case $level]
    expect {[regexp -line $pattern $output -> simulated map gap]} "no line for $case level $level: $output"
    list $simulated $map $gap
}

# {sensitivity lever map gap} of one lever line of a comparison
proc gradient_lever {output axis level} {
    set pattern [format {^lever %s level %d sensitivity (\S+) %%/\(uV/um\) lever (\S+) um map (\S+) um gap (\S+) %%$} $axis $level]
    expect {[regexp -line $pattern $output -> sensitivity lever map gap]} "no lever line for $axis level $level: $output"
    list $sensitivity $lever $map $gap
}

# Every level gap of a comparison within level_limit % and every lever gap
# within lever_limit %
proc gradient_gaps_within {output level_limit lever_limit} {
    set levels [regexp -all -inline -line {^\S+ +level [0-8] simulated .* gap (\S+) %$} $output]
    set levers [regexp -all -inline -line {^lever [xy] level [1-8] .* gap (\S+) %$} $output]
    expect {[llength $levels] == 90 && [llength $levers] == 32} "[llength $levels] level and [llength $levers] lever matches: $output"
    foreach {line gap} $levels {
        expect {abs($gap) <= $level_limit} "gap past $level_limit %: $line"
    }
    foreach {line gap} $levers {
        expect {abs($gap) <= $lever_limit} "gap past $lever_limit %: $line"
    }
}

# One netlist run of tests/cases files into build/tests/gradient; returns
# {exit_code output netlist_text}
proc gradient_netlist {extracted layout} {
    file mkdir $::gradient_build
    set output [file join $::gradient_build [file rootname $extracted]_[file rootname $layout].spice]
    file delete $output
    lassign [run tclsh $::gradient_script netlist [file join $::gradient_cases $extracted] \
        [file join $::gradient_cases $layout] $output] code text
    set netlist ""
    if {[file exists $output]} {
        set file [open $output r]
        set netlist [read $file]
        close $file
    }
    list $code $text $netlist
}

proc gradient_netlist_fails {extracted layout pattern} {
    lassign [gradient_netlist $extracted $layout] code text netlist
    expect {$code == 1} "exit $code, 1 expected: $text"
    expect {[string match $pattern $text]} "'$text' does not match '$pattern'"
    expect {$netlist eq ""} "a netlist was written"
}

# The lines of one subcircuit of a netlist text
proc gradient_subcircuit {text name} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[string match ".subckt $name *" $line]} {
            set inside 1
        }
        if {$inside} {
            lappend lines $line
            if {$line eq ".ends"} {
                return $lines
            }
        }
    }
    error "no subcircuit $name"
}

# ==============================================================================
# Comparison
# ==============================================================================

# Logs from tests/cases/gradient_cases.tcl: each unit carries 100 nA x
# f(dv) with f(dv) = 1 - 4 dv, which the five-point polynomial holds exactly.
# The y levers read 0.002 % long, the second-order term 1 / (1 - 0.00453^2)
# of the odd part (see gradient_by_hand).
test gradient_exact {
    set output [gradient_passes exact]
    gradient_gaps_within $output 0.001 0.005
    expect {[string match "unit slope -4.00000 per V at no shift\n*" $output]} $output
    expect {[regexp -line {^worst gap [-+]0\.000 % at \S+ level [0-8]$} $output]} $output
}

# By hand, from blocks/idac/segments.map (8 rows of 34 sites at 2.60 um by
# 22.65 um). S0 is in the fifth row from the top, row 3 from the bottom, so
# y = (3 - 3.5) x 22.65 = -11.325 um, and S1 in row 4 at +11.325 um. The R
# sites sum to zero on both axes, so with a straight line VBP does not move.
# Along y at 1e-4 V/um:
#   f(S0) = 1 - 4 x (-1.1325e-3) = 1.00453
#   f(S1) = 1 - 4 x (+1.1325e-3) = 0.99547
#   level 1 ratio change = (1.00453 + 0.99547) / 2 / 1.00453 - 1 = -0.450957 %
#   y_minus: f(S0) = 0.99547 and the mean is 1, so 1 / 0.99547 - 1 = +0.455061 %
#   odd part (-0.450957 - 0.455061) / 2 = -0.453009 %
#   lever -0.453009 / (100 x -4 x 1e-4) = 11.3252 um, sensitivity
#   -0.453009 / 100 = -0.0045301 %/(uV/um)
# Along x at 4e-4 V/um S0 is at -1.3 um and S1 at +1.3 um:
#   level 1 ratio change = 1 / (1 + 4 x 4e-4 x 1.3) - 1 = 1 / 1.00208 - 1 = -0.207568 %
test gradient_by_hand {
    set output [gradient_passes exact]
    expect {[regexp -line {^unit slope (\S+) per V at no shift$} $output -> slope]} $output
    expect {[near $slope -4.0 1e-5]} "slope $slope"

    lassign [gradient_level $output y 1] simulated map gap
    expect {[near $simulated -0.450957 1e-4] && [near $map -0.450957 1e-4]} "y level 1 simulated $simulated map $map"
    lassign [gradient_level $output y_minus 1] simulated map gap
    expect {[near $simulated 0.455061 1e-4] && [near $map 0.455061 1e-4]} "y_minus level 1 simulated $simulated map $map"
    lassign [gradient_level $output x 1] simulated map gap
    expect {[near $simulated -0.207568 1e-4] && [near $map -0.207568 1e-4]} "x level 1 simulated $simulated map $map"

    lassign [gradient_lever $output y 1] sensitivity lever map gap
    expect {[near $lever 11.3252 0.001] && [near $map 11.325 0.001]} "y lever of level 1 $lever, map $map"
    expect {[near $sensitivity -0.0045301 1e-7]} "y sensitivity of level 1 $sensitivity"
    lassign [gradient_lever $output x 1] sensitivity lever map gap
    expect {[near $lever 1.3 0.001] && [near $map 1.3 0.001]} "x lever of level 1 $lever, map $map"
}

# f(dv) = 1 - 4 dv + 20 dv^2: the level gaps stay near zero, while the
# levers, read with the slope at no shift, sit a few tenths of a percent low
# because VBP moves with the curvature.
test gradient_curved {
    set output [gradient_passes curved]
    gradient_gaps_within $output 0.001 0.5
}

# one level's change scaled to a gap of 2.01 % and 1.99 %, above and below
test gradient_level_limits {
    gradient_fails past_high "*\ngradient check failed: y level 5 is +2.010 % off the map (limit 2 %)"
    lassign [gradient_level [gradient_passes inside_high] y 5] simulated map gap
    expect {$gap eq "+1.990"} "inside high gap $gap"
    gradient_fails past_low "*\ngradient check failed: x level 3 is -2.010 % off the map (limit 2 %)"
    lassign [gradient_level [gradient_passes inside_low] x 3] simulated map gap
    expect {$gap eq "-1.990"} "inside low gap $gap"
}

# x level 1 and bowl level 8 off by 3 % and 2.5 %, in both orders
test gradient_worst_order {
    set output [gradient_fails worst_early "*\nworst gap +3.000 % at x level 1\ngradient check failed: *"]
    expect {[string match "*: x level 1 is +3.000 % off the map (limit 2 %); bowl level 8 is -2.500 % off the map (limit 2 %)" $output]} $output
    set output [gradient_fails worst_late "*\nworst gap +3.000 % at bowl level 8\ngradient check failed: *"]
    expect {[string match "*: x level 1 is -2.500 % off the map (limit 2 %); bowl level 8 is +3.000 % off the map (limit 2 %)" $output]} $output
}

# With f(dv) = 1 - 4 dv + 30 dv^2 level 8 along x is mostly even in the
# gradient, so its x_minus change moves the lever to -2.01 % while every
# level gap stays inside 2 %.
test gradient_lever_limit {
    set output [gradient_fails lever_past "*\ngradient check failed: the x lever of level 8 is -2.010 % off the map (limit 2 %)"]
    foreach case {x y x_minus y_minus bowl} {
        for {set level 0} {$level <= 8} {incr level} {
            lassign [gradient_level $output $case $level] simulated map gap
            expect {abs($gap) < 2.0} "$case level $level gap $gap"
        }
    }
    lassign [gradient_lever [gradient_passes lever_inside] x 8] sensitivity lever map gap
    expect {$gap eq "-1.990"} "inside lever gap $gap"
}

test gradient_bad_logs {
    gradient_fails missing "gradient spec failed: i_y_4 is missing from *gradient_missing.txt"
    gradient_fails repeated "gradient spec failed: i_x_2 is printed more than once"
    gradient_fails garbled "gradient spec failed: i_bowl_3 '1.2.5e-07' is not a number"
    gradient_fails zero "gradient spec failed: i_x_0 is 0 A, so no ratio can be taken"
    gradient_fails negative "gradient spec failed: i_none_6 is -6.4e-06 A, so no ratio can be taken"
    gradient_fails unit_zero "gradient: the lone unit carries 0* nA at zero shift"
    gradient_fails no_point "gradient spec failed: shift_p4 is missing from *gradient_no_point.txt"
    gradient_fails moved_point "gradient spec failed: shift_p2 = -0.015 V, -0.01 V expected"
    gradient_fails fallback "*gradient spec failed: i_x_3 comes from ngspice's transient fallback, not from a converged operating point*"
    gradient_fails zero_gradient "gradient: the y gradient is zero, so nothing is compared"
    gradient_fails absent "gradient spec failed: no file *gradient_absent.txt*"
}

# the real log of gradient_bench_log, cut and without its end line; the
# log is read three times, and the failure is printed once
test gradient_unfinished_logs {
    foreach kind {cut_number cut_analysis no_end} {
        gradient_fails run_$kind "gradient spec failed: *gradient_run_$kind.txt stops before ngspice's end line 'Note: Simulation executed from .control section', so the run did not finish"
    }
}

# A note before i_x_3 voids that level only. The unit curve ends before
# the note, so no failure may name it.
test gradient_fallback_names_the_level {
    set output [gradient_fails fallback "*i_x_3 comes from ngspice's transient fallback*"]
    expect {[llength [split $output \n]] == 1} "more than the level's failure: $output"
}

test gradient_bad_maps {
    lassign [gradient_compare exact [file join $::gradient_cases gradient_absent.map]] code output
    expect {$code == 1 && [string match "segment map: *gradient_absent.map does not exist" $output]} "exit $code: $output"
    lassign [gradient_compare exact [file join $::gradient_cases gradient_ragged.map]] code output
    expect {$code == 1 && [string match "segment map: *gradient_ragged.map line 4 has 33 sites, the first row has 34" $output]} "exit $code: $output"
}

test gradient_usage {
    lassign [run tclsh $::gradient_script compare $::gradient_map] code output
    expect {$code == 2 && [string match "usage: *" $output]} "exit $code: $output"
}

# tests/cases/gradient_run.txt is the bench's run.log from make gradient on
# the working tree of the commit that brought the bench. The y level 1
# change is recomputed here from its lines.
test gradient_bench_log {
    set output [gradient_passes run]
    gradient_gaps_within $output 2.0 2.0
    set file [open [file join $::gradient_cases gradient_run.txt] r]
    set text [read $file]
    close $file
    set readings [dict create]
    foreach {match name value} [regexp -all -inline -line {^i_(\w+) = (\S+)$} $text] {
        dict set readings $name $value
    }
    set moved [expr {[dict get $readings y_1] / [dict get $readings y_0]}]
    set none [expr {[dict get $readings none_1] / [dict get $readings none_0]}]
    set hand [expr {($moved / $none - 1.0) * 100.0}]
    lassign [gradient_level $output y 1] simulated map gap
    expect {[near $simulated $hand 1e-5]} "y level 1 simulated $simulated, $hand from the log"
}

# ==============================================================================
# Netlist
# ==============================================================================

# By hand, from tests/cases/gradient_layout.mag at 0.01 um a unit (no
# magscale), each site 260 x 2265:
#   R_r0_c0   transform  1 0 0    0  1 0     x 0..260     y 0..2265     centre ( 1.3, 11.325)
#   S0_r0_c1  transform -1 0 520  0  1 0     x 260..520   y 0..2265     centre ( 3.9, 11.325)
#   S1_r1_c3  transform  1 0 780  0 -1 4530  x 780..1040  y 2265..4530  centre ( 9.1, 33.975)
# The middle of the units is (5.2, 22.65); the dummy at x 13.0 um is no unit
# and must not move it. So R is at (-3.9, -11.325) with r2 = 15.21 +
# 128.255625 = 143.465625, S0 at (-1.3, -11.325) with r2 = 129.945625, and S1
# at (3.9, 11.325) with r2 = 143.465625.
set ::gradient_placed [list \
    "XS1_r1_c3 VDD VBP VBC G1 OUT tiars_unit_shift px=3.9000 py=11.3250 r2=143.4656" \
    "XR_r0_c0 VDD VBP VBC VSS VBP tiars_unit_shift px=-3.9000 py=-11.3250 r2=143.4656" \
    "XD_r0_c5 VDD tiars_unit_dummy" \
    "XS0_r0_c1 VDD VBP VBC G0 OUT tiars_unit_shift px=-1.3000 py=-11.3250 r2=129.9456"]

# The instance lines of the array subcircuit of a netlist text
proc gradient_placed_lines {netlist} {
    lrange [gradient_subcircuit $netlist tiars_idac_array] 1 end-1
}

test gradient_netlist_places {
    lassign [gradient_netlist gradient_extracted.spice gradient_layout.mag] code text netlist
    expect {$code == 0 && $text eq "3 units placed"} "exit $code: $text"
    set placed [gradient_placed_lines $netlist]
    expect {$placed eq $::gradient_placed} "placed lines:\n[join $placed \n]"
    expect {[string match "* Written by measure/gradient.tcl from *\n*" $netlist]} "header: [lindex [split $netlist \n] 0]"
}

# the same layout at magscale 1 2, every coordinate doubled
test gradient_netlist_half_scale {
    lassign [gradient_netlist gradient_extracted.spice gradient_layout_half.mag] code text netlist
    expect {$code == 0} "exit $code: $text"
    expect {[gradient_placed_lines $netlist] eq $::gradient_placed} $netlist
}

# The copy moves the gates of X1 and X2 (l=20, gate VBP) and nothing else,
# and the extraction's own lines stay as they were apart from the three units.
test gradient_netlist_copy {
    lassign [gradient_netlist gradient_extracted.spice gradient_layout.mag] code text netlist
    expect {$code == 0} "exit $code: $text"
    set file [open [file join $::gradient_cases gradient_extracted.spice] r]
    set extracted [read $file]
    close $file

    set original [gradient_subcircuit $extracted tiars_unit_cs]
    set copy [gradient_subcircuit $netlist tiars_unit_shift]
    expect {[lindex $copy 0] eq ".subckt tiars_unit_shift VDD VBP VBC G OUT px=0 py=0 r2=0"} "header [lindex $copy 0]"
    expect {[llength $copy] == 7} "copy:\n[join $copy \n]"
    foreach before [lrange $original 1 4] after [lrange $copy 1 4] {
        if {[lindex $before 0] in {X1 X2}} {
            expect {[lindex $after 2] eq "vbp_shifted" && [lreplace $after 2 2 VBP] eq $before} "'$after' from '$before'"
        } else {
            expect {$after eq $before} "'$after' from '$before'"
        }
    }
    set sources [list \
        "eshift vbp_shifted 0 poly(4) VBP 0 gx 0 gy 0 gb 0 0 1 {px} {py} {r2}" \
        ".ends"]
    expect {[lrange $copy 5 end] eq $sources} "sources:\n[join [lrange $copy 5 end] \n]"
    expect {[gradient_subcircuit $netlist tiars_unit_cs] eq $original} "the lone unit's subcircuit changed"

    set lines [lrange [split $netlist \n] 1 end]
    set body [lrange $lines 0 [expr {[lsearch -exact $lines [lindex $copy 0]] - 1}]]
    set expected {}
    set gate {}
    foreach line [split $extracted \n] {
        if {[regexp {^\.subckt (tiars_nand2|tiars_nor2) } $line -> gate]} {
        } elseif {$gate ne "" && $line eq ".ends"} {
            lappend expected [dict get {tiars_nand2 "Rstack a_256_47# VSS 1e13" tiars_nor2 "Rstack a_256_334# VSS 1e13"} $gate]
            set gate {}
        }
        lappend expected $line
    }
    foreach line $::gradient_placed {
        set name [lindex $line 0]
        set index [lsearch -glob $expected "$name *"]
        lset expected $index $line
    }
    expect {[string trimright [join $body \n]] eq [string trimright [join $expected \n]]} "body:\n[join $body \n]"
}

test gradient_netlist_faults {
    gradient_netlist_fails gradient_extracted_stranger.spice gradient_layout.mag \
        "gradient: instance S2_r2_c0 of the netlist is not a site of *gradient_layout.mag"
    gradient_netlist_fails gradient_extracted_twice.spice gradient_layout.mag \
        "gradient: instance S0_r0_c1 is in the netlist twice"
    gradient_netlist_fails gradient_extracted_short.spice gradient_layout.mag \
        "gradient: the netlist places 2 of the 3 units of *gradient_layout.mag"
    gradient_netlist_fails gradient_extracted_one_gate.spice gradient_layout.mag \
        "gradient: tiars_unit_cs has 1 mirror devices with their gates on VBP, 2 expected"
    gradient_netlist_fails gradient_extracted_no_gate.spice gradient_layout.mag \
        "gradient: the netlist has no subcircuit tiars_nand2"
    gradient_netlist_fails gradient_extracted_two_inner.spice gradient_layout.mag \
        "gradient: tiars_nand2 has the inner nodes {a_256_47# y_stray}, one expected"
}

# S0_r0_c1 used twice in the layout, at two sites
test gradient_netlist_layout_twice {
    gradient_netlist_fails gradient_extracted.spice gradient_layout_twice.mag \
        "gradient: *gradient_layout_twice.mag uses instance S0_r0_c1 twice"
}
