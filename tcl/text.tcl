# ------------------------------------------------------------------------------
# text.tcl    numbered lines of a text file
# ------------------------------------------------------------------------------

namespace eval text {}

# Trimmed lines of a file as {line_number text}, leaving out blank lines and
# those that start with the comment character
proc text::lines {path comment} {
    set file [open $path r]
    set content [read $file]
    close $file

    set lines {}
    set number 0
    foreach line [split $content \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq $comment} {
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}
