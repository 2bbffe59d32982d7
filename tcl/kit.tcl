# ------------------------------------------------------------------------------
# kit.tcl    kit model library and ngspice runs
# ------------------------------------------------------------------------------

namespace eval kit {}

proc kit::library {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "kit: PDK_ROOT is not set"
    }
    set kit [expr {[info exists ::env(PDK)] && $::env(PDK) ne "" ? $::env(PDK) : "sky130A"}]
    set library [file join $::env(PDK_ROOT) $kit libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        error "kit: no model library for kit $kit at $library"
    }
    return $library
}

# One ngspice run for each deck, all at once, each in its own folder with
# one thread and the lines of init in its .spiceinit. Returns the logs in
# deck order.
proc kit::run_decks {folders decks {init {}}} {
    set channels {}
    foreach folder $folders deck $decks {
        file mkdir $folder
        set spiceinit [open [file join $folder .spiceinit] w]
        puts $spiceinit "set num_threads=1"
        foreach line $init {
            puts $spiceinit $line
        }
        close $spiceinit
        set file [open [file join $folder run.sp] w]
        puts -nonewline $file $deck
        close $file
        set here [pwd]
        cd $folder
        lappend channels [open |[list ngspice -b -o run.log run.sp 2>@1] r]
        cd $here
    }
    set failures {}
    foreach channel $channels folder $folders {
        read $channel
        if {[catch {close $channel} message]} {
            lappend failures "$folder: ngspice failed: $message"
        }
    }
    set logs {}
    foreach folder $folders {
        set log [file join $folder run.log]
        if {![file readable $log]} {
            lappend failures "$folder: no run.log"
            continue
        }
        set file [open $log r]
        set text [read $file]
        close $file
        foreach line [split $text \n] {
            if {[regexp -nocase {^\s*(error|fatal)\M} $line]} {
                lappend failures "$folder: $line"
            }
        }
        lappend logs $text
    }
    if {[llength $failures]} {
        error "ngspice: [join $failures "\nngspice: "]"
    }
    return $logs
}
