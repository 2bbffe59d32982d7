# ------------------------------------------------------------------------------
# tiars_idac_array.tcl    DAC unit array, dummy border and straps
# ------------------------------------------------------------------------------

set root $env(TIARS_ROOT)
source [file join $root tcl tilers.tcl]
source [file join $root tcl unit_site.tcl]
source [file join $root blocks idac segments.tcl]

set map blocks/idac/segments.map
if {[info exists env(TIARS_MAP)]} {
    set map $env(TIARS_MAP)
}

# Built in build/idac; the use lines keep the relative path to the leaf cells.
addpath ../mag
load tiars_idac_array -silent
tiler::cc_array [file join $root $map] $idac::segments tiars_unit_cs tiars_unit_dummy \
    $unit_site::width $unit_site::height
tiler::dummy_border tiars_unit_dummy

tiler::straps [file join $root $map] $idac::segments [idac::plan] tiars_unit_cs tiars_unit_dummy
