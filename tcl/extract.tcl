# ------------------------------------------------------------------------------
# extract.tcl    Magic extraction of one layout to SPICE
# ------------------------------------------------------------------------------

# TIARS_LAYOUT names the layout without .mag, TIARS_PATH the folders of its
# cells and TIARS_NETLIST the output. The .ext files stay in the current
# folder. Magic makes an empty cell for a layout it cannot find, so a
# missing file is refused before the load.
drc off
set layout $env(TIARS_LAYOUT)
if {![file exists $layout.mag]} {
    puts stderr "extract: $layout.mag does not exist"
    exit 1
}
foreach folder $env(TIARS_PATH) {
    addpath $folder
}
load $layout -silent
extract path [pwd]
extract all
ext2spice lvs
ext2spice -o $env(TIARS_NETLIST)
quit -noprompt
