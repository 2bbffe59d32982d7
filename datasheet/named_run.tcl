#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# named_run.tcl    runs a command and names its run
# ------------------------------------------------------------------------------

# tclsh datasheet/named_run.tcl FOLDER NAME COMMAND ...
#
# The commit and the state of the working tree are read before the command
# starts, because signoff empties its folder first and the tree may move
# while a long run goes on. FOLDER/run_name.txt is written only when the
# command exits 0, so a failed run is never named.

namespace eval named_run {}

# commit, and the uncommitted changes as "none" or a count and a hash
proc named_run::tree_state {root} {
    if {[catch {exec git -C $root rev-parse HEAD} commit]} {
        error "named_run: no git commit in $root: $commit"
    }
    set status [exec git -C $root status --porcelain]
    if {[string trim $status] eq ""} {
        return [list $commit none]
    }
    set diff [exec git -C $root diff HEAD]
    set untracked [exec git -C $root ls-files --others --exclude-standard]
    set hash [exec git -C $root hash-object --stdin << "$diff\n$untracked"]
    set count [llength [split [string trim $status] \n]]
    return [list $commit "$count files changed or added, git hash-object of the diff $hash"]
}

proc named_run::write {path name commit changes} {
    set file [open $path w]
    puts $file [format "%-8s= %s" command $name]
    puts $file [format "%-8s= %s" commit $commit]
    puts $file [format "%-8s= %s" changes $changes]
    close $file
}

proc named_run::main {argv} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh datasheet/named_run.tcl FOLDER NAME COMMAND ..."
        return 2
    }
    lassign $argv folder name
    set command [lrange $argv 2 end]
    set root [file normalize [file join [file dirname [info script]] ..]]
    lassign [tree_state $root] commit changes

    if {[catch {exec {*}$command >@ stdout 2>@ stderr} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return [lindex $code 2]
        }
        puts stderr "named_run: $message"
        return 1
    }
    file mkdir $folder
    write [file join $folder run_name.txt] $name $commit $changes
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [named_run::main $argv]
}
