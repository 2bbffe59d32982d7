# ------------------------------------------------------------------------------
# tile.tcl    run tiler calls in Magic for the array tests
# ------------------------------------------------------------------------------

# TIARS_ROOT names the project and TIARS_BODY holds the Tcl to run on an
# empty cell named tile. The cell is saved only when the body succeeds.
drc off
source [file join $env(TIARS_ROOT) tcl tilers.tcl]

file delete -force tile.mag
load tile -silent
if {[catch {eval $env(TIARS_BODY)} message]} {
    puts "tiler error: $message"
    exit 1
}
save tile
quit -noprompt
