# ------------------------------------------------------------------------------
# pair_pictures.tcl    GDS of each tiler pattern for the pictures
# ------------------------------------------------------------------------------

# Run by Magic in build/wurx/pictures. The two test pairs are read as built
# from build/wurx; the ABBA pair is tiled here, since no block uses it yet.
drc off
set root $env(TIARS_ROOT)
source [file join $root tcl tilers.tcl]
source [file join $root blocks wurx pairs.tcl]

addpath ../../mag
addpath ..

load pair_abba -silent
tiler::matched_pair ABBA tiars_nfinger tiars_nfinger_dummy [wurx::pair tiars_pair_n nets]
save pair_abba

foreach cell {pair_abba tiars_pair_n tiars_pair_p} {
    load $cell -silent
    gds write $cell.gds
}
quit -noprompt
