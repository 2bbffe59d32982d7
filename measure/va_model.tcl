#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# va_model.tcl    behavioural DAC model against the transistor benches
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] spec.tcl]
source [file join [file dirname [info script]] .. tcl text.tcl]

namespace eval va_model {
    variable levels          9
    variable level_max       0.05
    variable compliance_max  0.02
    variable cell            tiars_idac
    variable card            tiars_idac_model

    # ports of the Verilog-A module, in the order of the subcircuit's
    variable ports {VDD VSS IREF OUT EN IDACNO[3] IDACNO[2] IDACNO[1] IDACNO[0]}

    variable usage "usage: tclsh measure/va_model.tcl compile SOURCE OSDI
       tclsh measure/va_model.tcl bench OSDI RUN_FOLDER MODEL_FOLDER
       tclsh measure/va_model.tcl deck OSDI DECK MODEL_FOLDER
       tclsh measure/va_model.tcl compare gate|print LEVELS_LOG MODEL_LEVELS_LOG COMPLIANCE_LOG MODEL_COMPLIANCE_LOG"
}

# ==============================================================================
# Compilation
# ==============================================================================

proc va_model::compile {source osdi} {
    text::read_file $source "Verilog-A source"
    if {[auto_execok openvaf] eq ""} {
        error "missing tool: openvaf is not on PATH, so $source cannot be compiled"
    }
    file delete -force $osdi
    file mkdir [file dirname $osdi]
    if {[catch {exec openvaf $source -o $osdi 2>@1} output]} {
        regsub -all {\x1b\[[0-9;]*m} $output {} output
        set first [lsearch -inline -regexp [split $output \n] {^error}]
        file delete -force $osdi
        error "openvaf could not compile $source: [expr {$first ne {} ? $first : [string trim $output]}]"
    }
    if {![file isfile $osdi]} {
        error "openvaf wrote no $osdi from $source"
    }
    return "compiled $source into $osdi"
}

# ==============================================================================
# Simulation
# ==============================================================================

# The subcircuit of the block around one instance of the compiled module,
# with the port names of the extracted subcircuit line
proc va_model::wrapper {subckt_ports} {
    variable ports
    variable cell
    variable card
    if {$subckt_ports ne $ports} {
        error "$cell has the ports {$subckt_ports}, where the model takes {$ports}"
    }
    return [join [list \
        ".subckt $cell $subckt_ports" \
        "ndac $subckt_ports $card" \
        ".ends $cell" \
        ".model $card $cell"] \n]
}

# A netlist with the block's subcircuit swapped for the model
proc va_model::swap_cell {text} {
    variable cell
    set kept {}
    set found 0
    set inside 0
    foreach line [split $text \n] {
        if {$inside} {
            if {[regexp -nocase {^\.ends\M} $line]} {
                set inside 0
                lappend kept [wrapper $subckt_ports]
            }
            continue
        }
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $line -> subckt_ports]} {
            set subckt_ports [string trim $subckt_ports]
            set inside 1
            incr found
            continue
        }
        lappend kept $line
    }
    if {$found != 1 || $inside} {
        error "the netlist holds $found subcircuits $cell[expr {$inside ? ", the last without .ends" : ""}], not one"
    }
    join $kept \n
}

# The deck with the compiled model loaded before the netlist is read
proc va_model::with_model {deck osdi} {
    set lines [split $deck \n]
    set title [lindex $lines 0]
    join [list $title ".control" "pre_osdi [file normalize $osdi]" ".endc" {*}[lrange $lines 1 end]] \n
}

# One ngspice run of deck in folder; returns the log. A parameter outside
# its range stops only the analysis, and ngspice still exits 0.
proc va_model::simulate {folder deck} {
    variable cell
    file mkdir $folder
    text::write_file [file join $folder run.sp] $deck
    set log [file join $folder run.log]
    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b run.sp > run.log 2>@1} message]
    cd $here
    set text [expr {[file isfile $log] ? [text::read_file $log log] : ""}]
    foreach {line name} [regexp -all -inline -line {Parameter (\S+) is out of bounds!} $text] {
        error "model parameter $name is out of its range (ngspice: $line), see $log"
    }
    if {$code} {
        set last [lindex [lsearch -all -inline -not -exact [split [string trim $text] \n] {}] end]
        error "ngspice failed on $folder/run.sp: [expr {$last ne {} ? $last : $message}]"
    }
    set failure [spec::unfinished $text $log]
    if {$failure ne ""} {
        error $failure
    }
    return $text
}

proc va_model::check_osdi {osdi} {
    if {![file isfile $osdi]} {
        error "no compiled model $osdi (make osdi)"
    }
}

# A transistor run of signoff's again, with the model for the block
proc va_model::bench {osdi run_folder model_folder} {
    check_osdi $osdi
    set deck [text::read_file [file join $run_folder run.sp] "bench deck"]
    set cells [text::read_file [file join $run_folder cells.spice] "netlist"]
    if {[regexp -all -line {^\.include cells\.spice\s*$} $deck] != 1} {
        error "[file join $run_folder run.sp] includes cells.spice [regexp -all -line {^\.include cells\.spice\s*$} $deck] times, not once"
    }
    file delete -force $model_folder
    file mkdir $model_folder
    text::write_file [file join $model_folder cells.spice] [swap_cell $cells]
    simulate $model_folder [with_model $deck $osdi]
    return "model run of $run_folder in $model_folder"
}

# An own deck that instantiates the block by name
proc va_model::deck {osdi path model_folder} {
    check_osdi $osdi
    set deck [text::read_file $path deck]
    variable ports
    set lines [split $deck \n]
    set deck [join [list [lindex $lines 0] [wrapper $ports] {*}[lrange $lines 1 end]] \n]
    file delete -force $model_folder
    simulate $model_folder [with_model $deck $osdi]
    return "model run of $path in $model_folder"
}

# ==============================================================================
# Comparison
# ==============================================================================

proc va_model::cases {} {
    variable levels
    set cases {}
    for {set level 0} {$level < $levels} {incr level} {
        lappend cases k$level
    }
    return $cases
}

# Level errors in percent and compliance differences in percentage points,
# each printed, the worst of each, and with gate the limits held.
# Returns {exit_code text}.
proc va_model::compare {mode levels_log model_levels_log compliance_log model_compliance_log} {
    variable levels
    variable level_max
    variable compliance_max

    set failures {}
    lassign [spec::read_currents $levels_log] transistor more
    lappend failures {*}$more
    lassign [spec::read_currents $model_levels_log] model more
    lappend failures {*}$more
    lassign [spec::read_figures $compliance_log compliance [cases] level "of the DAC"] transistor_change more
    lappend failures {*}$more
    lassign [spec::read_figures $model_compliance_log compliance [cases] level "of the DAC"] model_change more
    lappend failures {*}$more
    if {[llength $failures] > 0} {
        return [spec::failed model $failures]
    }

    set lines {}
    set errors [dict create]
    set differences [dict create]
    for {set level 0} {$level < $levels} {incr level} {
        set error [expr {([dict get $model $level] / [dict get $transistor $level] - 1) * 100.0}]
        set difference [expr {[dict get $model_change k$level] - [dict get $transistor_change k$level]}]
        dict set errors $level $error
        dict set differences $level $difference
        lappend lines [format "level %d  transistor %.7g nA  model %.7g nA  %+.5f %%  compliance transistor %.5f %%  model %.5f %%  %+.5f" \
            $level [expr {[dict get $transistor $level] * 1e9}] [expr {[dict get $model $level] * 1e9}] $error \
            [dict get $transistor_change k$level] [dict get $model_change k$level] $difference]
    }
    set worst [spec::worst $errors]
    set worst_change [spec::worst $differences]
    lappend lines [format "model_level_error_worst = %.6f" [dict get $errors $worst]]
    lappend lines "model_level_worst = $worst"
    lappend lines [format "model_compliance_difference_worst = %.6f" [dict get $differences $worst_change]]
    lappend lines "model_compliance_worst = $worst_change"

    if {$mode eq "gate"} {
        dict for {level error} $errors {
            if {abs($error) > $level_max} {
                lappend failures [format "level %d of the model reads %+.4f %% from the transistor level, more than %g %%" \
                    $level $error $level_max]
            }
        }
        dict for {level difference} $differences {
            if {abs($difference) > $compliance_max} {
                lappend failures [format "the compliance change of level %d differs by %+.4f points from the transistor level, more than %g" \
                    $level $difference $compliance_max]
            }
        }
        foreach failure $failures {
            lappend lines "model comparison failed: $failure"
        }
        if {[llength $failures] == 0} {
            lappend lines "model comparison passed"
        }
    } else {
        lappend lines "model comparison printed, not judged"
    }
    list [expr {[llength $failures] > 0}] [join $lines \n]
}

# ==============================================================================
# Command line
# ==============================================================================

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set command [lindex $argv 0]
    set arguments [lrange $argv 1 end]
    set counts {compile 2 bench 3 deck 3 compare 5}
    if {![dict exists $counts $command] || [llength $arguments] != [dict get $counts $command]
            || "" in $arguments
            || ($command eq "compare" && [lindex $arguments 0] ni {gate print})} {
        puts stderr $va_model::usage
        exit 2
    }
    if {$command eq "compare"} {
        lassign [va_model::compare {*}$arguments] code text
        puts $text
        exit $code
    }
    if {[catch {va_model::$command {*}$arguments} message]} {
        puts stderr "va_model $command failed: $message"
        exit 1
    }
    puts $message
    exit 0
}
