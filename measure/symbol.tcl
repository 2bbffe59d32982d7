#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# symbol.tcl    DAC symbol testbench against the levels bench
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] spec.tcl]
source [file join [file dirname [info script]] .. tcl text.tcl]

namespace eval symbol {
    variable agree_max 0.01
    variable usage "usage: tclsh measure/symbol.tcl SCHEMATIC LEVELS_RUN_FOLDER OUT_FOLDER"
}

# xschem's SPICE netlist of the schematic, with the symbols of its folder
proc symbol::netlist {schematic folder} {
    if {[auto_execok xschem] eq ""} {
        error "missing tool: xschem is not on PATH, so $schematic cannot be netlisted"
    }
    text::read_file $schematic schematic
    set name [file rootname [file tail $schematic]].spice
    set netlist [file join $folder $name]
    file delete -force $netlist
    set here [pwd]
    cd [file dirname $schematic]
    set code [catch {exec xschem -n -s -q -x -o $folder -N $name [file tail $schematic] 2>@1} output]
    cd $here
    if {$code || ![file isfile $netlist]} {
        error "xschem wrote no netlist of $schematic: [string trim $output]"
    }
    set text [text::read_file $netlist netlist]
    if {[string match "*symbol not found*" $text] || [string match "*symbol not found*" $output]} {
        error "xschem could not find a symbol of $schematic"
    }
    return $text
}

# The corner's header of the levels run, its extracted cells and the
# netlist of the testbench, in one deck
proc symbol::deck {levels_folder netlist} {
    set run [text::read_file [file join $levels_folder run.sp] "levels deck"]
    set cells [file normalize [file join $levels_folder cells.spice]]
    text::read_file $cells "extracted netlist"
    set header {}
    set found 0
    foreach line [lrange [split $run \n] 1 end] {
        if {[regexp {^\.include cells\.spice\s*$} $line]} {
            set found 1
            break
        }
        lappend header $line
    }
    if {!$found} {
        error "[file join $levels_folder run.sp] includes no cells.spice"
    }
    set body {}
    foreach line [split $netlist \n] {
        if {![regexp -nocase {^\.end\s*$} $line]} {
            lappend body $line
        }
    }
    join [list "* TIARS symbol testbench of tiars_idac" {*}$header ".include $cells" {*}$body ".end" ""] \n
}

# Netlists and runs the schematic, and holds the level it prints to the
# levels bench. Returns {exit_code text}.
proc symbol::check {schematic levels_folder folder} {
    variable agree_max
    set folder [file normalize $folder]
    set schematic [file normalize $schematic]
    set levels_folder [file normalize $levels_folder]
    file delete -force $folder
    file mkdir $folder
    if {[catch {
        set deck [deck $levels_folder [netlist $schematic $folder]]
    } message]} {
        return [list 1 "symbol check failed: $message"]
    }

    set file [open [file join $folder run.sp] w]
    puts -nonewline $file $deck
    close $file
    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b run.sp > run.log 2>@1} message]
    cd $here
    set log [file join $folder run.log]
    if {$code} {
        return [list 1 "symbol check failed: ngspice failed on [file join $folder run.sp]: $message"]
    }

    # one level, printed as i_K, read as the levels bench's are
    lassign [spec::read_log $log] text failure
    if {$failure ne ""} {
        return [list 1 "symbol check failed: $failure"]
    }
    set printed [regexp -all -inline -line {^\s*i_([0-9]+)\s*=\s*(\S+)\s*$} $text]
    if {[llength $printed] != 3} {
        return [list 1 "symbol check failed: $log prints [expr {[llength $printed] / 3}] levels i_K, not one"]
    }
    lassign $printed -> level current
    if {![spec::is_number $current]} {
        return [list 1 "symbol check failed: i_$level '$current' is not a number"]
    }
    if {[string match "*Transient op started*" $text]} {
        return [list 1 "symbol check failed: $log holds an operating point from ngspice's transient fallback"]
    }
    lassign [spec::read_currents [file join $levels_folder run.log]] currents failures
    if {[llength $failures] > 0} {
        return [list 1 "symbol check failed: [join $failures {; }]"]
    }
    if {![dict exists $currents $level]} {
        return [list 1 "symbol check failed: the levels bench has no level $level"]
    }

    set bench [dict get $currents $level]
    set difference [expr {($current / $bench - 1) * 100.0}]
    set lines [list [format "level %d  symbol %.10g A  levels bench %.10g A  %+.6f %%" $level $current $bench $difference]]
    if {abs($difference) > $agree_max} {
        lappend lines [format "symbol check failed: level %d through the symbol reads %+.6f %% from the levels bench, more than %g %%" \
            $level $difference $agree_max]
        return [list 1 [join $lines \n]]
    }
    lappend lines "symbol check passed"
    list 0 [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3 || "" in $argv} {
        puts stderr $symbol::usage
        exit 2
    }
    lassign [symbol::check {*}$argv] code text
    puts $text
    exit $code
}
