# ------------------------------------------------------------------------------
# tiars_pair.tcl    test pair tiled from its pattern file
# ------------------------------------------------------------------------------

set root $env(TIARS_ROOT)
source [file join $root tcl tilers.tcl]
source [file join $root blocks wurx pairs.tcl]

set cell $env(TIARS_CELL)
set pattern [wurx::pair $cell pattern]
if {[info exists env(TIARS_PATTERN)]} {
    set pattern $env(TIARS_PATTERN)
}

# Built in build/wurx; the use lines keep the relative path to the fingers.
addpath ../mag
load $cell -silent
tiler::matched_pair [pair_pattern::read [file join $root $pattern]] \
    [wurx::pair $cell finger] [wurx::pair $cell dummy] [wurx::pair $cell nets]
