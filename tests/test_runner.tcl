# ------------------------------------------------------------------------------
# test_runner.tcl    the test runner's workers
# ------------------------------------------------------------------------------

set ::runner_script [file join $::root tests run.tcl]

proc runner_count {output} {
    set last [lindex [split [string trimright $output \n] \n] end]
    if {![regexp {^(\d+) passed, (\d+) failed$} $last -> passed failed]} {
        error "no count line in: $output"
    }
    list $passed $failed
}

# two files on two workers count as they do one after the other, and print
# in file order
test runner_workers_count {
    lassign [run tclsh $::runner_script channel figures] code serial
    expect {$code == 0} "exit $code: $serial"
    lassign [run tclsh $::runner_script -jobs 2 channel figures] code parallel
    expect {$code == 0} "exit $code: $parallel"
    expect {[runner_count $parallel] eq [runner_count $serial]} "[runner_count $parallel] against [runner_count $serial]"
    expect {[string first "== test_channel.tcl" $parallel] < [string first "== test_figures.tcl" $parallel]} $parallel
}

test runner_bad_jobs {
    foreach jobs {0 two -1} {
        lassign [run tclsh $::runner_script -jobs $jobs channel] code output
        expect {$code == 1} "-jobs $jobs: exit $code"
        expect {[string match "*-jobs takes a whole number of at least 1*0 passed, 1 failed" $output]} $output
    }
}
