#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# run.tcl    TIARS test runner
# ------------------------------------------------------------------------------

set ::root [file normalize [file join [file dirname [info script]] ..]]
set ::passed 0
set ::failed 0
set ::missed {}

proc test {name body} {
    if {[catch {uplevel #0 $body} message]} {
        incr ::failed
        puts "FAIL  $name: $message"
    } else {
        incr ::passed
        puts "pass  $name"
    }
}

# A known miss runs and prints, and does not count as a failure.
proc miss {name reason body} {
    if {[catch {uplevel #0 $body} message]} {
        lappend ::missed "$name: $reason ($message)"
        puts "MISS  $name: $reason"
    } else {
        incr ::failed
        puts "FAIL  $name: listed as a miss but passes; take it off the miss list"
    }
}

proc expect {condition {message ""}} {
    if {![uplevel 1 [list expr $condition]]} {
        error [expr {$message ne "" ? $message : "expected $condition"}]
    }
}

proc expect_error {pattern body} {
    if {![catch {uplevel 1 $body} message]} {
        error "expected an error matching '$pattern'"
    }
    if {![string match -nocase $pattern $message]} {
        error "error '$message' does not match '$pattern'"
    }
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Runs a command, returns {exit_code output}
proc run {args} {
    set code [catch {exec {*}$args 2>@1} output options]
    if {$code == 0} {
        return [list 0 $output]
    }
    set status [lindex [dict get $options -errorcode] 0]
    if {$status eq "CHILDSTATUS"} {
        return [list [lindex [dict get $options -errorcode] 2] $output]
    }
    return [list -1 $output]
}

set files [lsort [glob -nocomplain -directory [file join $::root tests] test_*.tcl]]
if {[llength $files] == 0} {
    puts "no test files"
    puts "0 passed, 1 failed"
    exit 1
}
foreach file $files {
    puts "== [file tail $file]"
    if {[catch {uplevel #0 [list source $file]} message]} {
        incr ::failed
        puts "FAIL  [file tail $file]: $message"
    }
}

foreach item $::missed {
    puts "listed miss: $item"
}
puts "$::passed passed, $::failed failed"
exit [expr {$::failed ? 1 : 0}]
