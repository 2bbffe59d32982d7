# ------------------------------------------------------------------------------
# decoder.tcl    thermometer decoder row and pin columns
# ------------------------------------------------------------------------------

namespace eval decoder {
    # The gates, left to right, with the net on each pin. This list is the
    # layout's own and is kept apart from the schematic, which LVS holds it to.
    variable row {
        Xn10 tiars_nor2  {A IDACNO[1] B IDACNO[0] Y n10}
        Xa10 tiars_nand2 {A IDACNO[1] B IDACNO[0] Y a10}
        Xnb1 tiars_inv   {A IDACNO[1] Y nb1}
        Xn32 tiars_nor2  {A IDACNO[3] B IDACNO[2] Y n32}
        Xnb3 tiars_inv   {A IDACNO[3] Y nb3}
        Xo10 tiars_inv   {A n10 Y o10}
        Xp10 tiars_inv   {A a10 Y p10}
        XG0  tiars_inv   {A EN Y G0}
        Xt1  tiars_nand2 {A n32 B n10 Y t1}
        XG1  tiars_nand2 {A t1 B EN Y G1}
        Xt2  tiars_nand2 {A n32 B nb1 Y t2}
        XG2  tiars_nand2 {A t2 B EN Y G2}
        Xt3  tiars_nand2 {A n32 B a10 Y t3}
        XG3  tiars_nand2 {A t3 B EN Y G3}
        Xt4  tiars_inv   {A n32 Y t4}
        XG4  tiars_nand2 {A t4 B EN Y G4}
        Xu5  tiars_nand2 {A IDACNO[2] B o10 Y u5}
        Xt5  tiars_nand2 {A nb3 B u5 Y t5}
        XG5  tiars_nand2 {A t5 B EN Y G5}
        Xu6  tiars_nand2 {A IDACNO[2] B IDACNO[1] Y u6}
        Xt6  tiars_nand2 {A nb3 B u6 Y t6}
        XG6  tiars_nand2 {A t6 B EN Y G6}
        Xu7  tiars_nand2 {A IDACNO[2] B p10 Y u7}
        Xt7  tiars_nand2 {A nb3 B u7 Y t7}
        XG7  tiars_nand2 {A t7 B EN Y G7}
        XG8  tiars_nand2 {A IDACNO[3] B EN Y G8}
    }

    variable inputs  {EN IDACNO[3] IDACNO[2] IDACNO[1] IDACNO[0]}
    variable outputs {G0 G1 G2 G3 G4 G5 G6 G7 G8}

    # left end of the gate row, and the input pin columns on metal 4 over
    # it (um)
    variable row_x       0.50
    variable input_x     0.50
    variable input_pitch 0.70
    variable input_width 0.34
}

# x span (um) of an input's metal 4 column
proc decoder::input_span {net} {
    variable inputs
    variable input_x
    variable input_pitch
    variable input_width
    set index [lsearch -exact $inputs $net]
    if {$index < 0} {
        error "decoder: $net is not an input"
    }
    set x1 [expr {$input_x + $index * $input_pitch}]
    list $x1 [expr {$x1 + $input_width}]
}
