# ------------------------------------------------------------------------------
# test_datasheet.tcl    datasheet generator on the committed case
# ------------------------------------------------------------------------------

source [file join $::root datasheet datasheet.tcl]

set ::datasheet_case   [file join $::root tests cases datasheet]
set ::datasheet_folder [file join $::root build tests datasheet]
set ::datasheet_python [file join $::root build venv bin python]
file delete -force $::datasheet_folder
file mkdir $::datasheet_folder

# A copy of the committed case in a fresh folder, changed by body, which
# runs in the copy
proc case_copy {name body} {
    set folder [file join $::datasheet_folder $name]
    file delete -force $folder
    file copy $::datasheet_case $folder
    set here [pwd]
    cd $folder
    try {
        uplevel 1 $body
    } finally {
        cd $here
    }
    return $folder
}

proc render_copy {folder} {
    datasheet::render $folder $folder.doc $folder.plot
}

proc edit_file {path from to} {
    set text [text::read_file $path]
    set changed [string map [list $from $to] $text]
    if {$changed eq $text} {
        error "no '$from' in $path"
    }
    text::write_file $path $changed
}

# ==============================================================================
# The committed document
# ==============================================================================

test datasheet_doc_equals_case {
    set text [datasheet::render $::datasheet_case [file join $::datasheet_folder doc] [file join $::datasheet_folder plot]]
    set committed [text::read_file [file join $::root doc tiars_idac.md]]
    if {$text ne $committed} {
        set lines [split $text \n]
        set old [split $committed \n]
        for {set index 0} {$index < max([llength $lines], [llength $old])} {incr index} {
            if {[lindex $lines $index] ne [lindex $old $index]} {
                error "doc/tiars_idac.md differs from the generator's output at line [expr {$index + 1}]:\n  committed: [lindex $old $index]\n  generated: [lindex $lines $index]"
            }
        }
    }
}

test datasheet_doc_figures {
    expect {[datasheet::check_figures [file join $::root doc]] == [llength $datasheet::figures]}
}

test datasheet_plots_drawn {
    if {![file executable $::datasheet_python]} {
        error "no $::datasheet_python: make venv builds it"
    }
    set plot [file join $::datasheet_folder plot]
    set doc [file join $::datasheet_folder doc]
    if {![file isfile [file join $plot runs.txt]]} {
        datasheet::render $::datasheet_case $doc $plot
    }
    lassign [run $::datasheet_python [file join $::root datasheet plots.py] $plot [file join $doc tiars_idac]] code output
    expect {$code == 0} $output
    file copy -force [file join $::root doc tiars_idac layout.png] [file join $doc tiars_idac layout.png]
    expect {[datasheet::check_figures $doc] == [llength $datasheet::figures]}

    # a plot input that is gone
    file delete [file join $plot drift.txt]
    lassign [run $::datasheet_python [file join $::root datasheet plots.py] $plot [file join $doc tiars_idac]] code output
    expect {$code != 0 && [string match "*no file*drift.txt*" $output]} $output
}

# ==============================================================================
# Refused cases
# ==============================================================================

test datasheet_missing_values {
    set folder [case_copy missing_values {file delete values.csv}]
    expect_error "*no values.csv*" {render_copy $folder}
}

test datasheet_garbled_values {
    set folder [case_copy garbled_number {edit_file values.csv ",tt,37.2437,us," ",tt,37.2437us,us,"}]
    expect_error "*37.2437us' is not a number*" {render_copy $folder}
    set folder [case_copy garbled_fields {edit_file values.csv ",tt,37.2437,us,layout" ",tt,37.2437,us"}]
    expect_error "*garbled line*" {render_copy $folder}
    set folder [case_copy garbled_header {edit_file values.csv "row,where,value" "row,value,where"}]
    expect_error "*does not start with the header*" {render_copy $folder}
    set folder [case_copy garbled_cut {
        set text [text::read_file values.csv]
        text::write_file values.csv [string range $text 0 [expr {[string length $text] / 2}]]
    }]
    expect_error "*values.csv*" {render_copy $folder}
}

test datasheet_missing_figure {
    set folder [case_copy missing_row {edit_file values.csv "settling,ff_85," "settling_gone,ff_85,"}]
    expect_error "*no figure of row settling at ff_85*" {render_copy $folder}
    set folder [case_copy missing_iref {edit_file values.csv "iref_voltage,ss_cold," "iref_gone,ss_cold,"}]
    expect_error "*row iref_voltage at ss_cold*" {render_copy $folder}
    set folder [case_copy missing_sweep {
        set lines [split [string trim [text::read_file compliance.csv]] \n]
        text::write_file compliance.csv "[join [lsearch -all -inline -not -glob $lines ff_hot,4,*] \n]\n"
    }]
    expect_error "*no sweep of level 4 at ff_hot*" {render_copy $folder}
    set folder [case_copy missing_level {
        set lines [split [string trim [text::read_file levels.csv]] \n]
        text::write_file levels.csv "[join [lsearch -all -inline -not -glob $lines ss_cold,7,*] \n]\n"
    }]
    expect_error "*no level 7 at ss_cold*" {render_copy $folder}
    set folder [case_copy missing_wave {file delete settling.csv}]
    expect_error "*no file*settling.csv*" {render_copy $folder}

    # a figure of the document that is not beside it
    set doc [file join $::datasheet_folder missing_png]
    file delete -force $doc
    file mkdir $doc
    file copy [file join $::root doc tiars_idac] [file join $doc tiars_idac]
    file copy [file join $::root doc tiars_idac.md] $doc
    file delete [file join $doc tiars_idac sensor.png]
    expect_error "*missing figure tiars_idac/sensor.png*" {datasheet::check_figures $doc}
}

test datasheet_unnamed_run {
    set folder [case_copy no_name {file delete signoff_run.txt}]
    expect_error "*not named: no file*signoff_run.txt*" {render_copy $folder}
    set folder [case_copy no_commit {
        set text [text::read_file signoff_run.txt]
        regsub {commit  = [0-9a-f]+} $text {commit  = } text
        text::write_file signoff_run.txt $text
    }]
    expect_error "*not named*gives no commit*" {render_copy $folder}
    set folder [case_copy short_commit {
        set text [text::read_file signoff_run.txt]
        regsub {commit  = ([0-9a-f]{12})[0-9a-f]+} $text {commit  = \1} text
        text::write_file signoff_run.txt $text
    }]
    expect_error "*not a full git hash*" {render_copy $folder}
    set folder [case_copy no_mc_name {file delete mc_run.txt}]
    expect_error "*not named: no file*mc_run.txt*" {render_copy $folder}
    set folder [case_copy no_command {
        set text [text::read_file mc_run.txt]
        regsub {command = [^\n]+} $text {command = } text
        text::write_file mc_run.txt $text
    }]
    expect_error "*gives no command*" {render_copy $folder}
}

# The case is taken only from a named run that signoff did not fail, and a
# refused run leaves the case in place.
test datasheet_case_refuses_run {
    set run [file join $::datasheet_folder run]
    file delete -force $run
    file mkdir [file join $run spec] [file join $run mc]
    set target [file join $::datasheet_folder kept]
    file delete -force $target
    file mkdir $target
    text::write_file [file join $target marker] kept
    text::write_file [file join $run report.json] "{\"verdict\": \"OPEN\"}"
    expect_error "*not named: no file*run_name.txt*" {datasheet::write_case $run [file join $run mc] $target}
    file copy [file join $::datasheet_case signoff_run.txt] [file join $run run_name.txt]
    text::write_file [file join $run report.json] "{\"verdict\": \"FAIL\"}"
    expect_error "*SIGNOFF FAIL*" {datasheet::write_case $run [file join $run mc] $target}
    expect {[file isfile [file join $target marker]]}
    expect {![file exists $target.new]}
}

test datasheet_named_run {
    set script [file join $::root datasheet named_run.tcl]
    set folder [file join $::datasheet_folder named]
    file delete -force $folder
    lassign [run tclsh $script $folder "exit 3" sh -c "exit 3"] code output
    expect {$code == 3 && ![file exists [file join $folder run_name.txt]]} "exit $code: $output"
    lassign [run tclsh $script $folder "true" true] code output
    expect {$code == 0} $output
    set name [datasheet::read_run [file join $folder run_name.txt]]
    expect {[dict get $name command] eq "true"}
}

# ==============================================================================
# Hand figures
# ==============================================================================

# A sweep I(V) = I0 (1 - s (V - 0.5)) into R settles at
# V = I0 R (1 + 0.5 s) / (1 + s I0 R).
test datasheet_sensor_by_hand {
    set unit 400e-9
    set slope 0.01
    set sweep {}
    foreach vout {0.1 0.3 0.5 0.7 0.9} {
        lappend sweep [list $vout [expr {$unit * 1.01 * (1 - $slope * ($vout - 0.5))}]]
    }
    set resistance 1e6
    set current [expr {$unit * 1.01}]
    set hand_v [expr {$current * $resistance * (1 + 0.5 * $slope) / (1 + $slope * $current * $resistance)}]
    set hand_i [expr {$hand_v / $resistance}]
    lassign [datasheet::operating $sweep $resistance] vout level_current
    expect {[near $vout $hand_v 1e-9]} "$vout against $hand_v"
    expect {[near $level_current $hand_i 1e-15]}

    # level 2 is 400 nA nominal, so the error is 1.01 (1 - s (V - 0.5)) - 1
    foreach row [datasheet::sensor_errors $sweep 2] {
        lassign $row r v error calibrated inside
        if {abs($r - 1e6) / 1e6 < 0.02} {
            set hand [expr {(1.01 * (1 - $slope * ($v - 0.5)) - 1) * 100}]
            expect {[near $error $hand 1e-6]} "$error against $hand"
            expect {[near $calibrated [expr {-$slope * ($v - 0.5) * 100}] 1e-6]}
            expect {$inside == ($v >= 0.4 && $v <= 0.9)}
        }
        expect {$v >= 0.1 && $v <= 0.9}
    }
}

# An exponential settling V = Vf + dV exp(-t / tau) leaves the 0.1 % band
# at tau ln(dV / (0.001 Vf)).
test datasheet_band_exit_by_hand {
    set tau 5.0
    set wave {}
    for {set step 0} {$step <= 1200} {incr step} {
        set time [expr {$step * 0.1}]
        lappend wave [list $time [expr {0.1 + 0.7 * exp(-$time / $tau)}]]
    }
    lassign [datasheet::band_exit $wave 1e-3] exit final
    set hand [expr {$tau * log(0.7 / (0.001 * 0.1))}]
    expect {[near $exit $hand 0.01]} "$exit against $hand"
}

# two seeds, level 3 at +1 % and -1 %: mean 0, sigma sqrt(2) %
test datasheet_mc_by_hand {
    set samples [dict create]
    foreach seed {1 2} sign {1 -1} {
        set currents {}
        for {set level 0} {$level < 9} {incr level} {
            set factor [expr {$level == 3 ? 1 + 0.01 * $sign : 1.0}]
            lappend currents [expr {100e-9 * 2 ** $level * $factor}]
        }
        dict set samples $seed $currents
    }
    lassign [datasheet::mean_sigma [dict get [datasheet::mc_errors $samples] 3]] mean sigma
    expect {[near $mean 0 1e-9] && [near $sigma [expr {sqrt(2.0)}] 1e-9]} "$mean $sigma"
}

# The plotted drift of level 8 at 125 C against the committed readings by
# hand, and the compliance worst from the sweeps against the row
test datasheet_case_by_hand {
    set data [datasheet::read_case $::datasheet_case]
    set drift [dict get $data drift]
    set hand [expr {([dict get $drift 8 125.0] / [dict get $drift 0 125.0]) / ([dict get $drift 8 27.0] / [dict get $drift 0 27.0]) * 100 - 100}]
    lassign [datasheet::drift_table $data] temps changes
    expect {[near [dict get $changes 8 125.0] $hand 1e-9]}
    expect {[near [datasheet::drift_worst $data] [datasheet::value $data ratio_drift tt] 1e-5]}

    # level 8 against 100 nA x 2^8 at tt, as the levels plot takes it
    set plot [file join $::datasheet_folder hand_plot]
    datasheet::write_plot_data $data $plot
    set line [lindex [split [text::read_file [file join $plot levels.txt]] \n] 9]
    expect {[lindex $line 0] == 8}
    expect {[near [lindex $line 1] [expr {([dict get $data currents tt 8] / 25.6e-6 - 1) * 100}] 1e-9]}

    # The bench's figure comes from meas results of seven digits, which
    # leave it up to 1e-4 points of % off.
    foreach corner {tt ss_cold ff_hot} {
        set row [datasheet::value $data compliance $corner]
        expect {[near [datasheet::compliance_worst $data $corner] $row 1e-4]} $corner
    }
}

# A sweep that no longer gives its row is refused.
test datasheet_compliance_mismatch {
    set folder [case_copy compliance_mismatch {
        set lines {}
        foreach line [split [string trim [text::read_file compliance.csv]] \n] {
            if {[string match "ss_cold,2,0.100,*" $line]} {
                lassign [split $line ,] corner level vout current
                set line "$corner,$level,$vout,[expr {$current * 1.002}]"
            }
            lappend lines $line
        }
        text::write_file compliance.csv "[join $lines \n]\n"
    }]
    expect_error "*compliance sweeps at ss_cold give*" {render_copy $folder}
}

test datasheet_figure_format {
    expect {[datasheet::figure 25031.1335] eq "25031"}
    expect {[datasheet::figure 0.0380412] eq "0.03804"}
    expect {[datasheet::figure -2.208343] eq "-2.208"}
    expect {[datasheet::figure 7.1e-05] eq "7.1e-05"}
    expect {[datasheet::figure 0] eq "0"}
}
