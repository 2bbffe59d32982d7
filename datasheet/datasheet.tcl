#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# datasheet.tcl    tiars_idac datasheet from a named sign-off run
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. measure spec.tcl]
source [file join [file dirname [file normalize [info script]]] .. tcl text.tcl]

namespace eval datasheet {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable usage "usage: tclsh datasheet/datasheet.tcl case RUN MC CASE | render CASE DOC PLOTDATA"

    variable corners     {tt ss_cold ff_hot ff_85}
    variable compliance_corners {tt ss_cold ff_hot}
    variable corner_text {
        tt      "tt, 27 C"
        ss_cold "ss, -40 C"
        ff_hot  "ff, 125 C"
        ff_85   "ff, 85 C"
    }
    variable levels 9
    variable unit_current 100e-9

    # controller window and the sensor range
    variable window_low   0.4
    variable window_high  0.9
    variable sensor_low   10e3
    variable sensor_high  9e6
    variable sensor_points 241

    # figures that the document shows, each drawn into DOC/tiars_idac/
    variable figures {block levels compliance settling montecarlo drift overhead sensor layout}

    # benches of the rows in the second table, the project's rows on the DAC
    variable dac_benches {levels levels_direct compliance bias leakage drift settling wiring decoder tiars_idac}
}

# ==============================================================================
# Small readers
# ==============================================================================

# Lines "KEY = VALUE" of a run name, as a dict; every key of keys must be
# there once and not empty
proc datasheet::read_keys {path keys} {
    if {![file isfile $path]} {
        error "the run is not named: no file $path"
    }
    set found [dict create]
    foreach line [split [text::read_file $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*?)\s*$} $line -> key value]} {
            error "unparsed line '$line' in $path"
        }
        if {[dict exists $found $key]} {
            error "$key is given twice in $path"
        }
        dict set found $key $value
    }
    foreach key $keys {
        if {![dict exists $found $key] || [dict get $found $key] eq ""} {
            error "the run is not named: $path gives no $key"
        }
    }
    return $found
}

# The name of a run: its command, commit and uncommitted changes
proc datasheet::read_run {path} {
    set run [read_keys $path {command commit changes}]
    if {![regexp {^[0-9a-f]{40}$} [dict get $run commit]]} {
        error "the run is not named: commit '[dict get $run commit]' in $path is not a full git hash"
    }
    return $run
}

proc datasheet::run_text {run} {
    set text "`[dict get $run command]` on commit [string range [dict get $run commit] 0 11]"
    if {[dict get $run changes] ne "none"} {
        append text " with uncommitted changes ([dict get $run changes])"
    }
    return $text
}

# Plain text of a run for a plot's footnote
proc datasheet::run_plain {run} {
    string map {` ""} [run_text $run]
}

# Fields of one comma-separated line, quoted fields holding commas
proc datasheet::csv_fields {line} {
    set fields {}
    while 1 {
        if {[regexp {^"((?:[^"]|"")*)"(,|$)(.*)$} $line -> field comma rest]} {
            lappend fields [string map {\"\" \"} $field]
        } elseif {[regexp {^([^",]*)(,|$)(.*)$} $line -> field comma rest]} {
            lappend fields $field
        } else {
            error "unparsed field in '$line'"
        }
        if {$comma eq ""} {
            return $fields
        }
        set line $rest
    }
}

# Rows of a comma-separated file with the given header, each a list
proc datasheet::read_csv {path header} {
    set text [text::read_file $path]
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne [join $header ,]} {
        error "$path does not start with the header [join $header ,]"
    }
    set rows {}
    set count [llength $header]
    foreach line [lrange $lines 1 end] {
        if {[catch {csv_fields $line} fields] || [llength $fields] != $count} {
            error "garbled line '$line' in $path: $count fields expected"
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        error "$path holds no rows"
    }
    return $rows
}

proc datasheet::number {value where} {
    if {![spec::is_number $value]} {
        error "$where: '$value' is not a number"
    }
    expr {double($value)}
}

# Four significant figures, without an exponent from 0.001 up
proc datasheet::figure {value} {
    if {$value == 0} {
        return 0
    }
    if {abs($value) < 1e-3} {
        return [format %.3g $value]
    }
    set places [expr {3 - int(floor(log10(abs($value))))}]
    set places [expr {min(max($places, 0), 6)}]
    format "%.*f" $places $value
}

# ==============================================================================
# Case from a run
# ==============================================================================

# Rows of the sign-off configuration: name, source, stretch and about
proc datasheet::config_rows {} {
    variable root
    set rows {}
    foreach {file source} {signoff/idac.limits.toml specification signoff/idac.toml project} {
        set spec 0
        set row {}
        foreach line [split [text::read_file [file join $root $file]] \n] {
            if {[regexp {^\[\[(\w+)\]\]} $line -> table]} {
                if {$spec} {
                    lappend rows $row
                }
                set spec [expr {$table eq "spec"}]
                set row [dict create source $source stretch false corners $datasheet::corners]
            } elseif {[regexp {^\[} $line]} {
                if {$spec} {
                    lappend rows $row
                }
                set spec 0
            } elseif {$spec && [regexp {^(name|figure|about|stretch)\s*=\s*"?(.*?)"?\s*$} $line -> key value]} {
                dict set row $key $value
            } elseif {$spec && [regexp {^corners\s*=\s*\[(.*)\]\s*$} $line -> list]} {
                dict set row corners [string map {\" "" , " "} $list]
            }
        }
        if {$spec} {
            lappend rows $row
        }
    }
    return $rows
}

# Limit and status of each row of signoff's table, by its description
proc datasheet::table_rows {path} {
    set found [dict create]
    foreach line [split [text::read_file $path] \n] {
        set cells [split [string trim $line |] |]
        if {[llength $cells] != 8 || [string trim [lindex $cells 0]] in {Row ---}} {
            continue
        }
        set about [string trim [lindex $cells 0]]
        dict set found $about [list [string trim [lindex $cells 1]] [string trim [lindex $cells 7]]]
    }
    if {[dict size $found] == 0} {
        error "no rows in $path"
    }
    return $found
}

proc datasheet::copy_lines {path lines} {
    text::write_file $path "[join $lines \n]\n"
}

# The slowest settling step: its corner, step, start and waveform window
proc datasheet::settling_window {run values} {
    set worst ""
    foreach line $values {
        lassign $line row where value
        if {$row ne "settling"} {
            continue
        }
        set value [number $value "values.csv, row settling at $where"]
        if {$worst eq "" || $value > [lindex $worst 1]} {
            set worst [list $where $value]
        }
    }
    if {$worst eq ""} {
        error "no settling row in the run's values.csv"
    }
    set corner [lindex $worst 0]
    set folder [file join $run spec settling $corner]
    if {![regexp -line {^settle worst at (\S+)$} [text::read_file [file join $folder post.log]] -> step]} {
        error "no worst step in [file join $folder post.log]"
    }
    set deck [text::read_file [file join $folder run.sp]]
    if {![regexp -line {^set steps = \( (.*) \)$} $deck -> steps]
        || ![regexp -line {^let first\s+= (\S+)$} $deck -> first]
        || ![regexp -line {^let window\s+= (\S+)$} $deck -> window]} {
        error "[file join $folder run.sp] lacks the step order, first step or window"
    }
    set from 0
    set start $first
    set found ""
    foreach to $steps {
        if {"${from}to$to" eq $step} {
            set found $start
        }
        set from $to
        set start [expr {$start + $window}]
    }
    if {$found eq ""} {
        error "step $step is not in the step order of [file join $folder run.sp]"
    }
    lassign [spec::read_figures [file join $folder run.log] settle [dict get $spec::cases settle] step "of the settling bench"] figures failures
    if {[llength $failures]} {
        error [join $failures "; "]
    }
    set rows {}
    foreach line [split [string trim [text::read_file [file join $folder settling_out.txt]]] \n] {
        lassign $line time vout
        if {$time >= $found && $time <= $found + $window} {
            lappend rows [list $corner $step [format %.6f [expr {($time - $found) * 1e6}]] $vout]
        }
    }
    if {[llength $rows] < 100} {
        error "the settling waveform of $corner holds [llength $rows] points in step $step"
    }
    list $rows [dict get $figures $step]
}

# The case is written beside its folder and takes its place only whole.
proc datasheet::write_case {run mc target} {
    set case $target.new
    file delete -force $case
    file mkdir $case
    if {[catch {write_case_files $run $mc $case} message options]} {
        file delete -force $case
        return -options $options $message
    }
    file delete -force $target
    file rename $case $target
    return $message
}

proc datasheet::write_case_files {run mc case} {
    variable root
    variable corners
    variable compliance_corners
    variable levels

    # run names and verdict
    set name [read_run [file join $run run_name.txt]]
    if {![regexp {"verdict":\s*"([^"]*)"} [text::read_file [file join $run report.json]] -> verdict]} {
        error "no verdict in [file join $run report.json]"
    }
    if {$verdict ni {PASS OPEN}} {
        error "the run ended in SIGNOFF $verdict, from which no datasheet is made"
    }
    set verdict "SIGNOFF $verdict"
    file copy -force [file join $run run_name.txt] [file join $case signoff_run.txt]
    set file [open [file join $case signoff_run.txt] a]
    puts $file [format "%-8s= %s" verdict $verdict]
    close $file
    read_run [file join $mc run_name.txt]
    file copy -force [file join $mc run_name.txt] [file join $case mc_run.txt]
    file copy -force [file join $mc samples.csv] [file join $case mc_samples.csv]

    # values and rows
    file copy -force [file join $run spec values.csv] [file join $case values.csv]
    set table [table_rows [file join $run spec table.md]]
    set lines [list "name\tsource\tstretch\tbench\tcorners\tlimit\tstatus\tabout"]
    foreach row [config_rows] {
        set about [dict get $row about]
        if {![dict exists $table $about]} {
            error "signoff's table has no row '$about' ([dict get $row name])"
        }
        lassign [dict get $table $about] limit status
        set bench [lindex [split [dict get $row figure] .] 0]
        lappend lines [join [list [dict get $row name] [dict get $row source] [dict get $row stretch] $bench [join [dict get $row corners] " "] $limit $status $about] \t]
    }
    copy_lines [file join $case rows.tsv] $lines

    # level currents at each corner
    set lines {corner,level,current_a}
    foreach corner $corners {
        lassign [spec::read_currents [file join $run spec levels $corner run.log]] currents failures
        if {[llength $failures]} {
            error "levels at $corner: [join $failures {; }]"
        }
        dict for {level current} $currents {
            lappend lines "$corner,$level,$current"
        }
    }
    copy_lines [file join $case levels.csv] $lines

    # compliance sweeps, up and down from 0.5 V
    set lines {corner,level,vout_v,current_a}
    foreach corner $compliance_corners {
        set folder [file join $run spec compliance $corner]
        lassign [spec::read_log [file join $folder run.log]] text failure
        if {$failure ne ""} {
            error $failure
        }
        for {set level 0} {$level < $levels} {incr level} {
            set points [dict create]
            foreach part {down up} {
                foreach line [split [string trim [text::read_file [file join $folder compliance_k${level}_$part.txt]]] \n] {
                    lassign $line vout current
                    dict set points [format %.3f $vout] $current
                }
            }
            foreach vout [lsort -real [dict keys $points]] {
                lappend lines "$corner,$level,$vout,[dict get $points $vout]"
            }
        }
    }
    copy_lines [file join $case compliance.csv] $lines

    # slowest settling step
    set values [lrange [read_csv [file join $run spec values.csv] {row where value unit netlist}] 0 end]
    lassign [settling_window $run $values] rows settle
    set lines {corner,step,time_us,vout_v}
    foreach row $rows {
        lappend lines [join $row ,]
    }
    copy_lines [file join $case settling.csv] $lines

    # drift over temperature at tt
    lassign [spec::read_drift [file join $run spec drift tt run.log]] temps currents failures
    if {[llength $failures]} {
        error "drift: [join $failures {; }]"
    }
    set lines {temp_c,level,current_a}
    for {set level 0} {$level < $levels} {incr level} {
        foreach temp $temps current [dict get $currents $level] {
            lappend lines "$temp,$level,$current"
        }
    }
    copy_lines [file join $case drift.csv] $lines

    # overhead at each level and with EN low
    set cases [lindex [dict get $spec::cases overhead] 0]
    set lines {corner,case,overhead_ua}
    foreach corner $corners {
        lassign [spec::read_figures [file join $run spec bias $corner run.log] overhead [dict get $spec::cases overhead] level "of the bias bench"] found failures
        if {[llength $failures]} {
            error "bias at $corner: [join $failures {; }]"
        }
        foreach item [dict get $spec::cases overhead] {
            lappend lines "$corner,$item,[dict get $found $item]"
        }
    }
    copy_lines [file join $case bias.csv] $lines

    # open items of the block
    set lines {}
    foreach line [split [text::read_file [file join $root signoff pending]] \n] {
        if {[regexp {^(idac|tiars):} $line]} {
            lappend lines $line
        }
    }
    copy_lines [file join $case pending.txt] $lines
    return $settle
}

# ==============================================================================
# Reading a case
# ==============================================================================

proc datasheet::read_case {case} {
    variable corners
    variable compliance_corners
    variable levels

    if {![file isdirectory $case]} {
        error "no case folder $case"
    }
    set data [dict create]
    set signoff [read_run [file join $case signoff_run.txt]]
    set verdict [dict get [read_keys [file join $case signoff_run.txt] verdict] verdict]
    dict set data signoff $signoff
    dict set data verdict $verdict
    dict set data mc [read_run [file join $case mc_run.txt]]

    # values by row and corner
    if {![file isfile [file join $case values.csv]]} {
        error "no values.csv in $case"
    }
    set values [dict create]
    set units [dict create]
    foreach row [read_csv [file join $case values.csv] {row where value unit netlist}] {
        lassign $row name where value unit
        if {![regexp {^\w+$} $name] || $where eq ""} {
            error "garbled line '[join $row ,]' in values.csv"
        }
        if {$unit eq ""} {
            error "garbled line '[join $row ,]' in values.csv: no unit"
        }
        dict set units $name $unit
        set list {}
        if {[dict exists $values $name $where]} {
            set list [dict get $values $name $where]
        }
        lappend list [number $value "values.csv, row $name at $where"]
        dict set values $name $where $list
    }
    dict set data values $values
    dict set data units $units

    # rows of the configuration
    set rows {}
    set lines [split [string trimright [text::read_file [file join $case rows.tsv]] \n] \n]
    if {[lindex $lines 0] ne "name\tsource\tstretch\tbench\tcorners\tlimit\tstatus\tabout"} {
        error "rows.tsv does not start with its header"
    }
    foreach line [lrange $lines 1 end] {
        set fields [split $line \t]
        if {[llength $fields] != 8} {
            error "garbled line '$line' in rows.tsv"
        }
        lappend rows $fields
    }
    dict set data rows $rows

    # level currents
    set currents [dict create]
    foreach row [read_csv [file join $case levels.csv] {corner level current_a}] {
        lassign $row corner level current
        dict set currents $corner $level [number $current "levels.csv, $corner level $level"]
    }
    foreach corner $corners {
        for {set level 0} {$level < $levels} {incr level} {
            if {![dict exists $currents $corner $level]} {
                error "levels.csv has no level $level at $corner"
            }
        }
    }
    dict set data currents $currents

    # compliance sweeps
    set sweeps [dict create]
    foreach row [read_csv [file join $case compliance.csv] {corner level vout_v current_a}] {
        lassign $row corner level vout current
        dict lappend sweeps $corner,$level [list [number $vout "compliance.csv"] [number $current "compliance.csv, $corner level $level"]]
    }
    foreach corner $compliance_corners {
        for {set level 0} {$level < $levels} {incr level} {
            if {![dict exists $sweeps $corner,$level] || [llength [dict get $sweeps $corner,$level]] < 3} {
                error "compliance.csv has no sweep of level $level at $corner"
            }
        }
    }
    dict set data sweeps $sweeps

    # slowest settling step
    set wave {}
    set step ""
    foreach row [read_csv [file join $case settling.csv] {corner step time_us vout_v}] {
        lassign $row corner step time vout
        lappend wave [list [number $time settling.csv] [number $vout settling.csv]]
    }
    dict set data settling [list $corner $step $wave]

    # drift
    set drift [dict create]
    foreach row [read_csv [file join $case drift.csv] {temp_c level current_a}] {
        lassign $row temp level current
        dict set drift $level [number $temp drift.csv] [number $current "drift.csv, level $level at $temp C"]
    }
    dict set data drift $drift

    # overhead
    set overhead [dict create]
    foreach row [read_csv [file join $case bias.csv] {corner case overhead_ua}] {
        lassign $row corner item value
        dict set overhead $corner $item [number $value "bias.csv, $corner $item"]
    }
    foreach corner $corners {
        foreach item [dict get $spec::cases overhead] {
            if {![dict exists $overhead $corner $item]} {
                error "bias.csv has no overhead $item at $corner"
            }
        }
    }
    dict set data overhead $overhead

    # Monte Carlo currents of every seed
    set header {seed}
    for {set level 0} {$level < $levels} {incr level} {
        lappend header i${level}_A
    }
    set samples [dict create]
    foreach row [read_csv [file join $case mc_samples.csv] $header] {
        set seed [lindex $row 0]
        set list {}
        foreach value [lrange $row 1 end] {
            lappend list [number $value "mc_samples.csv, seed $seed"]
        }
        dict set samples $seed $list
    }
    dict set data samples $samples

    dict set data pending [split [string trimright [text::read_file [file join $case pending.txt]] \n] \n]
    return $data
}

# The one value of a row at where, which must be there; where * takes the
# row's only place
proc datasheet::value {data row where} {
    set values [dict get $data values]
    if {$where eq "*" && [dict exists $values $row] && [dict size [dict get $values $row]] == 1} {
        set where [lindex [dict keys [dict get $values $row]] 0]
    }
    if {![dict exists $values $row $where] || [llength [dict get $values $row $where]] != 1} {
        error "values.csv has no single value of row $row at $where"
    }
    dict get $values $row $where
}

# ==============================================================================
# Calculations
# ==============================================================================

# Current of a sweep at vout, linear between its points; empty outside
proc datasheet::interpolate {sweep vout} {
    set points [lsort -real -index 0 $sweep]
    set last [lindex $points 0]
    if {$vout < [lindex $last 0] - 1e-12} {
        return {}
    }
    foreach point [lrange $points 1 end] {
        lassign $last v0 i0
        lassign $point v1 i1
        if {$vout <= $v1 + 1e-12} {
            return [expr {$i0 + ($i1 - $i0) * ($vout - $v0) / ($v1 - $v0)}]
        }
        set last $point
    }
    return {}
}

# Output voltage and current of a level into a sensor of resistance R, by
# fixed-point iteration on V = I(V) R; empty where V leaves the sweep
proc datasheet::operating {sweep resistance} {
    set current [interpolate $sweep 0.5]
    set vout [expr {$current * $resistance}]
    for {set step 0} {$step < 50} {incr step} {
        set current [interpolate $sweep $vout]
        if {$current eq ""} {
            return {}
        }
        set next [expr {$current * $resistance}]
        if {abs($next - $vout) < 1e-9} {
            return [list $next $current]
        }
        set vout $next
    }
    error "no operating point of the level at [format %g $resistance] Ohm"
}

# Error of the resistance that the controller reads, R V / I_nominal against
# R, which is I / I_nominal - 1, and the same after calibration at 0.5 V;
# a list of {resistance vout error calibrated inside} over the sensor range
proc datasheet::sensor_errors {sweep level} {
    variable unit_current
    variable sensor_low
    variable sensor_high
    variable sensor_points
    variable window_low
    variable window_high
    set nominal [expr {$unit_current * 2 ** $level}]
    set calibration [interpolate $sweep 0.5]
    set rows {}
    for {set index 0} {$index < $sensor_points} {incr index} {
        set resistance [expr {$sensor_low * ($sensor_high / $sensor_low) ** (double($index) / ($sensor_points - 1))}]
        set point [operating $sweep $resistance]
        if {$point eq ""} {
            continue
        }
        lassign $point vout current
        set inside [expr {$vout >= $window_low && $vout <= $window_high}]
        lappend rows [list $resistance $vout [expr {($current / $nominal - 1) * 100}] [expr {($current / $calibration - 1) * 100}] $inside]
    }
    return $rows
}

# Largest (I max - I min) / I(0.5 V) of any level's sweep at a corner, in %
proc datasheet::compliance_worst {data corner} {
    variable levels
    set worst 0
    for {set level 0} {$level < $levels} {incr level} {
        set sweep [dict get $data sweeps $corner,$level]
        set currents [lmap point $sweep {lindex $point 1}]
        set change [expr {([tcl::mathfunc::max {*}$currents] - [tcl::mathfunc::min {*}$currents]) / [interpolate $sweep 0.5] * 100}]
        set worst [expr {max($worst, $change)}]
    }
    return $worst
}

# Ratio changes against 27 C of the drift readings, and the largest
proc datasheet::drift_table {data} {
    variable levels
    set temps [dict keys [dict get $data drift 0]]
    set currents [dict create]
    for {set level 0} {$level < $levels} {incr level} {
        if {[dict keys [dict get $data drift $level]] ne $temps} {
            error "drift.csv has not the same temperatures at level $level"
        }
        dict set currents $level [dict values [dict get $data drift $level]]
    }
    list $temps [spec::drift_changes $temps $currents]
}

proc datasheet::drift_worst {data} {
    lassign [drift_table $data] temps changes
    set worst 0
    dict for {level change} $changes {
        dict for {temp value} $change {
            if {abs($value) > abs($worst)} {
                set worst $value
            }
        }
    }
    return $worst
}

# Ratio error of each level of each seed against its own I(0), in %
proc datasheet::mc_errors {samples} {
    variable levels
    set errors [dict create]
    dict for {seed currents} $samples {
        set unit [lindex $currents 0]
        for {set level 1} {$level < $levels} {incr level} {
            dict lappend errors $level [expr {([lindex $currents $level] / (2.0 ** $level * $unit) - 1) * 100}]
        }
    }
    return $errors
}

proc datasheet::mean_sigma {list} {
    set count [llength $list]
    set mean [expr {[tcl::mathop::+ {*}$list] / double($count)}]
    set sum 0.0
    foreach value $list {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    list $mean [expr {sqrt($sum / ($count - 1))}]
}

# The last time after the step that the waveform lies outside the band
# around its final value, the mean of its last 10 us, linear between points
proc datasheet::band_exit {wave band} {
    set end [lindex $wave end 0]
    set sum 0.0
    set count 0
    foreach point $wave {
        if {[lindex $point 0] >= $end - 10.0} {
            set sum [expr {$sum + [lindex $point 1]}]
            incr count
        }
    }
    set final [expr {$sum / $count}]
    set exit 0.0
    set last {}
    foreach point $wave {
        lassign $point time vout
        set error [expr {abs($vout / $final - 1) - $band}]
        if {$last ne "" && ($error > 0) != ([lindex $last 1] > 0)} {
            lassign $last t0 e0
            set exit [expr {$t0 + ($time - $t0) * $e0 / ($e0 - $error)}]
        }
        set last [list $time $error]
    }
    list $exit $final
}

# ==============================================================================
# Tables
# ==============================================================================

proc datasheet::corner_cells {data row} {
    variable corners
    set cells {}
    foreach corner $corners {
        set values [dict get $data values]
        if {[dict exists $values $row $corner]} {
            lappend cells [figure [dict get $values $row $corner]]
        } else {
            lappend cells ""
        }
    }
    return $cells
}

# Rows of one kind as a markdown table, every corner side by side
proc datasheet::spec_table {data select} {
    variable corners
    variable corner_text
    set header [list Row Description Limit Unit]
    foreach corner $corners {
        lappend header [dict get $corner_text $corner]
    }
    lappend header Samples Result
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    set shown 0
    foreach row [dict get $data rows] {
        lassign $row name source stretch bench places limit status about
        if {![{*}$select $source $stretch $bench]} {
            continue
        }
        set values [dict get $data values]
        if {![dict exists $values $name]} {
            if {![string match "not measured*" $status]} {
                error "values.csv has no row $name"
            }
            lappend lines "| $name | $about | $limit | | | | | | | $status |"
            incr shown
            continue
        }
        set cells [list $name $about $limit [dict get $data units $name]]
        set samples ""
        set placed 0
        set absent {}
        foreach corner $corners {
            set found {}
            dict for {where list} [dict get $values $name] {
                set printed [lmap value $list {figure $value}]
                if {$where eq $corner} {
                    lappend found [join $printed ", "]
                } elseif {[regexp "^$corner, (\\S+) of (\\d+) samples\$" $where -> statistic count]} {
                    lappend found [join $printed " to "]
                    set samples "$count ($statistic)"
                } elseif {[regexp "^$corner vdd=(\\S+)\$" $where -> vdd]} {
                    lappend found "[join $printed {, }] at $vdd V"
                } else {
                    continue
                }
                incr placed
            }
            if {[llength $found] == 0 && $corner in $places && $samples eq ""} {
                lappend absent $corner
            }
            lappend cells [join $found "<br>"]
        }
        if {$placed != [dict size [dict get $values $name]]} {
            if {[dict size [dict get $values $name]] != 1 || $placed != 0} {
                error "row $name has a place in values.csv that is no corner"
            }
            lset cells 4 [figure [value $data $name *]]
        } elseif {[llength $absent]} {
            error "values.csv has no figure of row $name at [join $absent {, }]"
        }
        lappend cells $samples $status
        lappend lines "| [join $cells { | }] |"
        incr shown
    }
    if {$shown == 0} {
        error "no rows for a table"
    }
    join $lines \n
}

proc datasheet::specification_row {source stretch bench} {
    expr {$source eq "specification"}
}

proc datasheet::dac_row {source stretch bench} {
    variable dac_benches
    expr {$source eq "project" && $bench in $dac_benches}
}

proc datasheet::levels_table {data} {
    variable corners
    variable corner_text
    variable levels
    variable unit_current
    set header [list Level Nominal]
    foreach corner $corners {
        lappend header "[dict get $corner_text $corner] (nA)"
    }
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    for {set level 0} {$level < $levels} {incr level} {
        set cells [list $level [format %.0f [expr {$unit_current * 2 ** $level * 1e9}]]]
        foreach corner $corners {
            lappend cells [format %.3f [expr {[dict get $data currents $corner $level] * 1e9}]]
        }
        lappend lines "| [join $cells { | }] |"
    }
    join $lines \n
}

# Sensor range of each level inside the controller window at tt
proc datasheet::sensor_table {data} {
    variable levels
    variable window_low
    variable window_high
    set lines [list "| Level | I at 0.5 V, tt (nA) | R at 0.4 V (kOhm) | R at 0.9 V (kOhm) |" "|---|---|---|---|"]
    for {set level 0} {$level < $levels} {incr level} {
        set current [interpolate [dict get $data sweeps tt,$level] 0.5]
        set low [expr {$window_low / $current / 1e3}]
        set high [expr {$window_high / $current / 1e3}]
        lappend lines [format "| %d | %s | %s | %s |" $level [figure [expr {$current * 1e9}]] [figure $low] [figure $high]]
    }
    join $lines \n
}

proc datasheet::overhead_table {data} {
    variable corners
    variable corner_text
    set header {Case}
    foreach corner $corners {
        lappend header "[dict get $corner_text $corner] (uA)"
    }
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach item [dict get $spec::cases overhead] {
        set cells [list [expr {$item eq "off" ? "EN low" : "level [string range $item 1 end]"}]]
        foreach corner $corners {
            lappend cells [format %.4f [dict get $data overhead $corner $item]]
        }
        lappend lines "| [join $cells { | }] |"
    }
    join $lines \n
}

proc datasheet::pending_table {data} {
    set lines [list "| Item | Reason |" "|---|---|"]
    foreach line [dict get $data pending] {
        if {![regexp {^(\S+)\s+(.*)$} $line -> key reason]} {
            error "garbled open item '$line'"
        }
        lappend lines "| $key | [string map {| /} $reason] |"
    }
    join $lines \n
}

# ==============================================================================
# Plot data
# ==============================================================================

proc datasheet::write_plot_data {data folder} {
    variable corners
    variable compliance_corners
    variable levels
    variable unit_current
    file delete -force $folder
    file mkdir $folder

    set lines [list "signoff = [run_plain [dict get $data signoff]]" "mc = [run_plain [dict get $data mc]]"]
    copy_lines [file join $folder runs.txt] $lines

    # level error against 100 nA x 2^k
    set lines [list "# level [join $corners { }]"]
    for {set level 0} {$level < $levels} {incr level} {
        set row [list $level]
        foreach corner $corners {
            lappend row [expr {([dict get $data currents $corner $level] / ($unit_current * 2 ** $level) - 1) * 100}]
        }
        lappend lines [join $row " "]
    }
    copy_lines [file join $folder levels.txt] $lines

    # compliance normalised to the current at 0.5 V
    set lines {"# corner level vout normalised"}
    foreach corner $compliance_corners {
        for {set level 0} {$level < $levels} {incr level} {
            set sweep [dict get $data sweeps $corner,$level]
            set middle [interpolate $sweep 0.5]
            foreach point [lsort -real -index 0 $sweep] {
                lassign $point vout current
                lappend lines "[lsearch $corners $corner] $level $vout [expr {$current / $middle}]"
            }
        }
    }
    copy_lines [file join $folder compliance.txt] $lines

    # slowest settling step
    lassign [dict get $data settling] corner step wave
    lassign [band_exit $wave 1e-3] exit final
    set lines [list "# $corner $step $exit $final"]
    foreach point $wave {
        lappend lines [join $point " "]
    }
    copy_lines [file join $folder settling.txt] $lines

    # Monte Carlo errors of the worst level
    set errors [mc_errors [dict get $data samples]]
    set worst 1
    set bound 0
    dict for {level list} $errors {
        lassign [mean_sigma $list] mean sigma
        if {abs($mean) + 3 * $sigma > $bound} {
            set bound [expr {abs($mean) + 3 * $sigma}]
            set worst $level
        }
    }
    copy_lines [file join $folder montecarlo.txt] [list "# $worst" {*}[dict get $errors $worst]]

    # ratio change against 27 C
    lassign [drift_table $data] temps changes
    set lines [list "# temp [join [dict keys $changes] { }]"]
    foreach temp $temps {
        set row [list $temp]
        dict for {level change} $changes {
            lappend row [dict get $change $temp]
        }
        lappend lines [join $row " "]
    }
    copy_lines [file join $folder drift.txt] $lines

    # overhead, EN low as case 9
    set lines [list "# case [join $corners { }]"]
    set index 0
    foreach item [dict get $spec::cases overhead] {
        set row [list $index]
        foreach corner $corners {
            lappend row [dict get $data overhead $corner $item]
        }
        lappend lines [join $row " "]
        incr index
    }
    copy_lines [file join $folder overhead.txt] $lines

    # error over sensor resistance
    set lines {"# corner level resistance vout error calibrated inside"}
    foreach corner $compliance_corners {
        for {set level 0} {$level < $levels} {incr level} {
            foreach row [sensor_errors [dict get $data sweeps $corner,$level] $level] {
                lappend lines "[lsearch $corners $corner] $level [join $row { }]"
            }
        }
    }
    copy_lines [file join $folder sensor.txt] $lines
    return [list $exit $worst]
}

# ==============================================================================
# Document
# ==============================================================================

proc datasheet::render {case doc plotdata} {
    variable root
    variable levels
    variable corners
    variable figures

    set data [read_case $case]
    lassign [write_plot_data $data $plotdata] exit worst

    # The waveform's own band exit must agree with the bench's figure.
    lassign [dict get $data settling] corner step
    set settle [value $data settling $corner]
    if {abs($exit - $settle) > 0.2} {
        error [format "the settling waveform leaves the band at %.2f us, the bench printed %.2f us" $exit $settle]
    }

    # The sweeps and the drift readings must give their rows again. The
    # compliance bench takes its figure from meas results, which ngspice
    # keeps to seven digits, so each current can be 5e-7 of itself off and
    # the figure 1e-4 points of % off.
    foreach place $datasheet::compliance_corners {
        set change [compliance_worst $data $place]
        set row [value $data compliance $place]
        if {abs($change - $row) > 2e-4} {
            error [format "the compliance sweeps at %s give %.6f %%, the row %.6f %%" $place $change $row]
        }
    }
    set change [drift_worst $data]
    set row [value $data ratio_drift tt]
    if {abs($change - $row) > 1e-3 * abs($row)} {
        error [format "the drift readings give %.6f %%, the row %.6f %%" $change $row]
    }

    # figures for the prose
    set floor 10
    set floor_corner ""
    foreach place $corners {
        set vref [value $data iref_voltage $place]
        if {$vref < $floor} {
            set floor $vref
            set floor_corner $place
        }
    }
    set top [dict get $data currents tt 8]
    set errors [mc_errors [dict get $data samples]]
    lassign [mean_sigma [dict get $errors $worst]] mean sigma
    set map [list \
        @SIGNOFF_RUN@     [run_text [dict get $data signoff]] \
        @MC_RUN@          [run_text [dict get $data mc]] \
        @VERDICT@         [dict get $data verdict] \
        @SPEC_TABLE@      [spec_table $data datasheet::specification_row] \
        @DAC_TABLE@       [spec_table $data datasheet::dac_row] \
        @LEVELS_TABLE@    [levels_table $data] \
        @OVERHEAD_TABLE@  [overhead_table $data] \
        @SENSOR_TABLE@    [sensor_table $data] \
        @PENDING_TABLE@   [pending_table $data] \
        @IREF_FLOOR@      [format %.3f $floor] \
        @IREF_CORNER@     [dict get $datasheet::corner_text $floor_corner] \
        @AREA@            [format %.0f [value $data area *]] \
        @SETTLE_CORNER@   [dict get $datasheet::corner_text $corner] \
        @SETTLE_STEP@     [string map {to " to "} $step] \
        @SETTLE_US@       [format %.1f $settle] \
        @SETTLE_EXIT@     [format %.1f $exit] \
        @MC_SEEDS@        [dict size [dict get $data samples]] \
        @MC_LEVEL@        $worst \
        @MC_MEAN@         [format %.3f $mean] \
        @MC_SIGMA@        [format %.3f $sigma] \
        @MC_BOUND@        [format %.3f [expr {abs($mean) + 3 * $sigma}]] \
        @SENSOR_GAP@      [figure [expr {$datasheet::window_low / $top / 1e3}]] \
        @LEVEL8_AT_10K@   [format %.3f [expr {$top * $datasheet::sensor_low}]] \
        @LEVEL0_HOT_TOP@  [format %.2f [expr {$datasheet::window_high / [interpolate [dict get $data sweeps ff_hot,0] $datasheet::window_high] / 1e6}]] \
    ]
    set text [string map $map [text::read_file [file join $root datasheet tiars_idac.md.in]]]
    if {[regexp {@[A-Z0-9_]+@} $text missing]} {
        error "the template's $missing has no value"
    }
    foreach figure $figures {
        if {![string match "*tiars_idac/$figure.png*" $text]} {
            error "the document shows no figure $figure"
        }
    }
    file mkdir $doc
    text::write_file [file join $doc tiars_idac.md] $text
    return $text
}

# Every figure that the document names must be a PNG file beside it
proc datasheet::check_figures {doc} {
    set text [text::read_file [file join $doc tiars_idac.md]]
    set missing {}
    foreach {match path} [regexp -all -inline {\]\((tiars_idac/[^)]+\.png)\)} $text] {
        set file [file join $doc $path]
        if {![file isfile $file] || [file size $file] < 1000} {
            lappend missing $path
        }
    }
    if {[llength $missing]} {
        error "missing figure [join $missing {, }] beside [file join $doc tiars_idac.md]"
    }
    expr {[llength [regexp -all -inline {\]\((tiars_idac/[^)]+\.png)\)} $text]] / 2}
}

# ==============================================================================
# Command line
# ==============================================================================

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set command [lindex $argv 0]
    if {$command eq "case" && [llength $argv] == 4} {
        set code [catch {datasheet::write_case {*}[lrange $argv 1 end]} message]
    } elseif {$command eq "render" && [llength $argv] == 4} {
        set code [catch {datasheet::render {*}[lrange $argv 1 end]} message]
    } elseif {$command eq "figures" && [llength $argv] == 2} {
        set code [catch {datasheet::check_figures [lindex $argv 1]} message]
    } else {
        puts stderr $datasheet::usage
        exit 2
    }
    if {$code} {
        puts stderr "datasheet: $message"
        exit 1
    }
    exit 0
}
