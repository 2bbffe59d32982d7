# ------------------------------------------------------------------------------
# text.tcl    whole and numbered reads of text files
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

# Whole content of a file; what names it in the error of a missing file
proc text::read_file {path {what file}} {
    if {![file isfile $path]} {
        error "no $what $path"
    }
    set file [open $path r]
    set content [read $file]
    close $file
    return $content
}

proc text::write_file {path content} {
    set file [open $path w]
    puts -nonewline $file $content
    close $file
}
