# ------------------------------------------------------------------------------
# test_views.tcl    symbol, LEF and behavioural model of the DAC
# ------------------------------------------------------------------------------

set ::views_model   [file join $::root measure va_model.tcl]
set ::views_symbol  [file join $::root measure symbol.tcl]
set ::views_cases   [file join $::root tests cases]
set ::views_source  [file join $::root views tiars_idac.va]
set ::views_levels  [file join $::root build model tt spec levels tt]
set ::views_folder  [file join $::root build tests views]

# no openvaf and no xschem, with tclsh, ngspice and patch kept
set ::views_bare_path /usr/bin:/bin

source $::views_model

# A copy of the views, with a patch of tests/cases applied when named
proc views_copy {name {patch ""}} {
    set folder [file join $::views_folder $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::root views] $folder
    if {$patch ne ""} {
        lassign [run patch -s -d $folder -p1 -i [file join $::views_cases $patch]] code output
        expect {$code == 0} "patch $patch: $output"
    }
    return [file join $folder views]
}

# A default of the model source, by name
proc views_parameter {name} {
    set file [open $::views_source r]
    set text [read $file]
    close $file
    if {![regexp "parameter real $name = (\\S+) from" $text -> value]} {
        error "no parameter $name in $::views_source"
    }
    return $value
}

# figures printed as "name = value" in a log
proc views_figures {path} {
    set file [open $path r]
    set text [read $file]
    close $file
    set figures [dict create]
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        dict set figures $name $value
    }
    return $figures
}

# ==============================================================================
# Comparison with the transistor benches
# ==============================================================================

proc views_compare {mode levels compliance} {
    run tclsh $::views_model compare $mode \
        [file join $::views_cases model_levels_reference.txt] [file join $::views_cases model_levels_$levels.txt] \
        [file join $::views_cases model_compliance_reference.txt] [file join $::views_cases model_compliance_$compliance.txt]
}

proc views_compare_passes {levels compliance} {
    lassign [views_compare gate $levels $compliance] code output
    expect {$code == 0} "exit $code: $output"
    return $output
}

proc views_compare_fails {levels compliance pattern} {
    lassign [views_compare gate $levels $compliance] code output
    expect {$code == 1} "exit $code, 1 expected: $output"
    expect {[string match $pattern $output]} "'$output' does not match '$pattern'"
}

test views_compare_alike {
    set output [views_compare_passes reference reference]
    expect {[string match "*model_level_error_worst = 0.000000\n*" $output]} $output
    expect {[string match "*\nmodel comparison passed" $output]} $output
}

# 0.0501 % and 0.0499 % either side, above and below
test views_compare_level_limits {
    views_compare_fails past_high reference "*model comparison failed: level 3 of the model reads +0.0501 % from the transistor level, more than 0.05 %*"
    views_compare_passes inside_high reference
    views_compare_fails past_low reference "*model comparison failed: level 6 of the model reads -0.0501 % from the transistor level, more than 0.05 %*"
    views_compare_passes inside_low reference
}

# 0.0201 and 0.0199 points either side, above and below
test views_compare_compliance_limits {
    views_compare_fails reference past_high "*model comparison failed: the compliance change of level 2 differs by +0.0201 points*"
    views_compare_passes reference inside_high
    views_compare_fails reference past_low "*model comparison failed: the compliance change of level 7 differs by -0.0201 points*"
    views_compare_passes reference inside_low
}

test views_compare_worst_both_orders {
    set output [views_compare_passes low_first low_first]
    expect {[string match "*model_level_error_worst = -0.040000\nmodel_level_worst = 1\n*" $output]} $output
    expect {[string match "*model_compliance_difference_worst = -0.015000\nmodel_compliance_worst = 1\n*" $output]} $output
    set output [views_compare_passes high_first high_first]
    expect {[string match "*model_level_error_worst = -0.040000\nmodel_level_worst = 5\n*" $output]} $output
    expect {[string match "*model_compliance_difference_worst = -0.015000\nmodel_compliance_worst = 5\n*" $output]} $output
}

# the extreme corners are printed and not judged
test views_compare_print {
    lassign [views_compare print past_high past_low] code output
    expect {$code == 0} "exit $code: $output"
    expect {[string match "*model_level_error_worst = 0.050100\n*model comparison printed, not judged" $output]} $output
}

test views_compare_bad_logs {
    views_compare_fails missing reference "model spec failed: i_4 is missing from *model_levels_missing.txt*"
    views_compare_fails garbled reference "model spec failed: i_2 '1.2.3e-07' is not a number*"
    views_compare_fails unfinished reference "model spec failed: *model_levels_unfinished.txt stops before ngspice's end line*"
    views_compare_fails reference missing "model spec failed: compliance_k5 is missing from *model_compliance_missing.txt*"
    views_compare_fails reference unfinished "model spec failed: *model_compliance_unfinished.txt stops before ngspice's end line*"
    views_compare_fails absent reference "model spec failed: no file *model_levels_absent.txt*"
    lassign [run tclsh $::views_model compare judge a b c d] code output
    expect {$code == 2 && [string match "usage:*" $output]} "exit $code: $output"
}

# ==============================================================================
# Behavioural model at its pins
# ==============================================================================

# Compiles the model source of folder into build/tests/views; returns
# {exit_code output osdi}
proc views_compile {folder name {path ""}} {
    set osdi [file join $::views_folder $name.osdi]
    set command [list tclsh $::views_model compile [file join $folder tiars_idac.va] $osdi]
    if {$path ne ""} {
        set command [list env PATH=$path {*}$command]
    }
    lassign [run {*}$command] code output
    list $code $output $osdi
}

proc views_pins {osdi name} {
    run tclsh $::views_model deck $osdi [file join $::views_cases model_pins.sp] [file join $::views_folder $name]
}

test views_model_pins {
    lassign [views_compile [file join $::root views] pins] code output osdi
    expect {$code == 0} "exit $code: $output"
    lassign [views_pins $osdi pins] code output
    expect {$code == 0} "exit $code: $output"
    set figures [views_figures [file join $::views_folder pins run.log]]
    set gain [views_parameter gain]
    set leakage [views_parameter leakage]

    # binary levels, and level 8 of 255 units
    set unit [dict get $figures i_code0]
    expect {abs($unit - ($gain * 1e-6 + 254 / 255.0 * $leakage)) < 1e-16} "code 0 reads $unit A"
    for {set code 1} {$code < 8} {incr code} {
        set current [dict get $figures i_code$code]
        expect {abs($current / (2 ** $code * $unit) - 1) < 1e-4} "code $code reads $current A"
    }
    set top [dict get $figures i_code8]
    expect {abs($top / (255 * $gain * 1e-6) - 1) < 1e-6} "code 8 reads $top A"

    # codes 9 to 15 give level 8
    for {set code 9} {$code <= 15} {incr code} {
        expect {[dict get $figures i_code$code] == $top} "code $code reads [dict get $figures i_code$code] A, not level 8"
    }

    # EN low gives the leakage alone
    foreach name {i_off_code15 i_off_code0} {
        expect {abs([dict get $figures $name] - $leakage) < 1e-16} "$name reads [dict get $figures $name] A"
    }
}

# OUT sources into its load and IREF sits below VDD by the bias bench's drop
test views_model_polarity {
    set figures [views_figures [file join $::views_folder pins run.log]]
    set load [dict get $figures v_load]
    expect {$load > 0.0999 && $load < 0.1001} "1 MOhm at code 0 reads $load V"
    set reference [dict get $figures v_iref]
    expect {abs($reference - (1.8 - [views_parameter ref_drop])) < 1e-6} "V(IREF) reads $reference V"
    set supply [dict get $figures i_supply]
    set expected [expr {2e-6 + [dict get $figures i_code0] + $load / 1e6}]
    expect {abs($supply / $expected - 1) < 1e-5} "VDD gives $supply A, not $expected A"
}

test views_model_out_of_range {
    foreach {patch name} {model_negative_leakage.patch leakage model_gain_nan.patch gain} {
        set folder [views_copy [file rootname $patch] $patch]
        lassign [views_compile $folder [file rootname $patch]] code output osdi
        expect {$code == 0} "exit $code: $output"
        lassign [views_pins $osdi [file rootname $patch]] code output
        expect {$code == 1} "$patch: exit $code, 1 expected: $output"
        expect {[string match "va_model deck failed: model parameter $name is out of its range*" $output]} "$patch: $output"
    }
}

test views_model_not_compiled {
    set folder [views_copy model_syntax model_syntax.patch]
    lassign [views_compile $folder model_syntax] code output osdi
    expect {$code == 1} "exit $code: $output"
    expect {[string match "va_model compile failed: openvaf could not compile *tiars_idac.va: error: unexpected token*" $output]} $output
    expect {![file exists $osdi]} "$osdi left behind"
    lassign [views_pins $osdi model_syntax] code output
    expect {$code == 1 && [string match "va_model deck failed: no compiled model*" $output]} "exit $code: $output"
}

test views_model_no_openvaf {
    lassign [views_compile [file join $::root views] bare $::views_bare_path] code output
    expect {$code == 1} "exit $code: $output"
    expect {[string match "va_model compile failed: missing tool: openvaf is not on PATH*" $output]} $output
}

test views_model_missing_source {
    lassign [views_compile [file join $::views_folder nowhere] nowhere] code output
    expect {$code == 1 && [string match "va_model compile failed: no Verilog-A source *" $output]} "exit $code: $output"
}

# the block's subcircuit is swapped for the model only with the model's ports
test views_model_swap_cell {
    set cells ".subckt tiars_unit_cs VDD VBP VBC G OUT\n.ends tiars_unit_cs\n"
    set text [va_model::swap_cell ".subckt tiars_idac $va_model::ports\nm1 a b c d p\n.ends tiars_idac\n$cells"]
    expect {[string match "*ndac VDD VSS IREF OUT *tiars_idac_model\n.ends tiars_idac\n.model tiars_idac_model tiars_idac\n.subckt tiars_unit_cs*" $text]} $text
    expect_error "*has the ports ?VDD VSS OUT IREF*" {
        va_model::swap_cell ".subckt tiars_idac VDD VSS OUT IREF EN IDACNO\[3\] IDACNO\[2\] IDACNO\[1\] IDACNO\[0\]\n.ends\n"
    }
    expect_error "*holds 0 subcircuits tiars_idac, not one*" {va_model::swap_cell $cells}
    expect_error "*the last without .ends*" {va_model::swap_cell ".subckt tiars_idac $va_model::ports\nm1 a b c d p\n"}
}

# ==============================================================================
# Symbol
# ==============================================================================

proc views_symbol_run {views name {path ""}} {
    set command [list tclsh $::views_symbol [file join $views tiars_idac_tb.sch] $::views_levels [file join $::views_folder run_symbol_$name]]
    if {$path ne ""} {
        set command [list env PATH=$path {*}$command]
    }
    run {*}$command
}

test views_symbol_level {
    lassign [views_symbol_run [file join $::root views] level] code output
    expect {$code == 0} "exit $code: $output"
    expect {[string match "level 5  symbol *\nsymbol check passed" $output]} $output
}

test views_symbol_pin_swap {
    lassign [views_symbol_run [views_copy symbol_pin_swap symbol_pin_swap.patch] pin_swap] code output
    expect {$code == 1} "exit $code, 1 expected: $output"
    expect {[string match "*symbol check failed: level 5 through the symbol reads *from the levels bench, more than 0.01 %" $output]} $output
}

test views_symbol_no_xschem {
    lassign [views_symbol_run [file join $::root views] bare $::views_bare_path] code output
    expect {$code == 1 && [string match "symbol check failed: missing tool: xschem is not on PATH*" $output]} "exit $code: $output"
}

test views_symbol_missing_inputs {
    lassign [run tclsh $::views_symbol [file join $::root views] $::views_levels [file join $::views_folder symbol_none]] code output
    expect {$code == 1 && [string match "symbol check failed: no schematic *" $output]} "exit $code: $output"
    lassign [run tclsh $::views_symbol [file join $::root views tiars_idac_tb.sch] [file join $::views_folder nowhere] \
        [file join $::views_folder symbol_none]] code output
    expect {$code == 1 && [string match "symbol check failed: no levels deck *" $output]} "exit $code: $output"
}

# ==============================================================================
# LEF
# ==============================================================================

test views_lef_no_layout {
    set folder [file join $::views_folder lef_empty]
    file delete -force $folder
    lassign [run_magic $folder [file join $::root blocks idac write_lef.tcl] TIARS_LEF=[file join $folder tiars_idac.lef]] code output
    expect {$code == 1} "exit $code: $output"
    expect {[string match "*write_lef: no tiars_idac.mag in *" $output]} $output
    expect {![file exists [file join $folder tiars_idac.lef]]} "a LEF was written"
}

test views_lef_built {
    set folder [file join $::views_folder lef_built]
    file delete -force $folder
    file mkdir $folder
    set lef [file join $folder tiars_idac.lef]
    lassign [run_magic [file join $::root build idac] [file join $::root blocks idac write_lef.tcl] TIARS_LEF=$lef] code output
    expect {$code == 0} "exit $code: $output"
    expect {[string match "*write_lef: * with 9 pins on met4*" $output]} $output
}
