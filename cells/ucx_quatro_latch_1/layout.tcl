# ucx_quatro_latch_1 -- layout of the plain Quatro latch as one slice.
# Sourced inside Magic by flow/build_cell.tcl, after lib/ucrux/slice.tcl.
#
# Floor plan (x grows right; row 0 is the bottom, row 1 the mirrored top row):
#   row 0:  N1/P1 (X1)   NO/PO (Q = not X3)   N3/P3 (X4)   NW4 (D -> X4)
#   row 1:  N4/P4 (X2)   NI/PI (DB = not D)   N2/P2 (X3)   NW3 (DB -> X3)
# The same-value pairs (X1,X4) and (X2,X3) sit at opposite ends of their row, at
# least spacing.min_um apart; X3 and X4 sit side by side as in the thesis (4.1.1).
# Gate lines run along each row on Metal1: row 0 carries X3 (N gates) and X2
# (P gates), row 1 carries X4 (N gates) and X1 (P gates). Vertical Metal2 spines
# join each storage node's drains to the gate line of the other row.

namespace eval ucx_quatro_latch_1 {
    namespace import ::ucrux::slice::*
    # Columns (um). col_left/col_right place the storage columns; their distance
    # sets the drain spacing of the same-value pairs (checked by verify/spacing).
    variable width      6.72
    variable col_left   1.12
    variable col_mid    2.625
    variable col_right  4.205
    variable col_write  5.505
    variable x_gate     6.24
}

proc ucx_quatro_latch_1::W {name} {
    set d [dict get [ucrux::spec::get ucx_quatro_latch_1.devices] $name]
    return [lindex $d 4]
}

proc ucx_quatro_latch_1::build {} {
    variable width; variable col_left; variable col_mid; variable col_right
    variable col_write; variable x_gate
    set L [ucrux::spec::get ucx_quatro_latch_1.l]
    begin ucx_quatro_latch_1 $width

    # --- devices (gate x, row, drain side)
    foreach {name type x row drain} [list \
        N1 nmos $col_left 0 right   P1 pmos $col_left 0 right \
        NO nmos $col_mid 0 right    PO pmos $col_mid 0 right \
        N3 nmos $col_right 0 right  P3 pmos $col_right 0 right \
        NW4 nmos $col_write 0 left \
        N4 nmos $col_left 1 left    P4 pmos $col_left 1 left \
        NI nmos $col_mid 1 right    PI pmos $col_mid 1 right \
        N2 nmos $col_right 1 right  P2 pmos $col_right 1 right \
        NW3 nmos $col_write 1 left] {
        device $name $type [W $name] $L $x $row $drain
    }
    foreach name {N1 P1 NO PO N3 P3 N4 P4 NI PI N2 P2} { source_to_rail $name }

    # --- gate lines
    set yN0 [ry 0 [S n_gate_y]]; set yP0 [ry 0 [S p_gate_y]]
    set yN1 [ry 1 [S n_gate_y]]; set yP1 [ry 1 [S p_gate_y]]
    set yM1 [ry 1 [S mid_y]]
    foreach name {N1 N3 P1 P3 N4 N2 P4 P2} { gate_contact $name }
    shared_gate NO PO $yN0              ;# output inverter gate sits on the X3 line
    shared_gate NI PI $yM1              ;# input inverter gate on the row-1 middle track
    set xX1 [D N1 drn]; set xX2 [D N4 drn]; set xX3 [D N2 drn]
    set xX4 [expr {$xX3 + 0.51}]        ;# next Metal2 track: 0.21 um (M2 space) beside the X3 via pads
    hwire metal1 $yN0 $col_left $xX3      ;# X3: N1, NO/PO, N3 gates
    hwire metal1 $yP0 $xX2 $col_right     ;# X2: P1, P3 gates
    hwire metal1 $yN1 $col_left $xX4      ;# X4: N4, N2 gates
    hwire metal1 $yP1 $col_left $col_right ;# X1: P4, P2 gates
    set xD [D NW4 src]
    hwire metal1 $yM1 $col_mid $xD        ;# D: input inverter gate
    # GATE: the write devices' gates run in poly to a contact beyond the D spine,
    # so no Metal1 pad sits next to the D via on the middle track.
    foreach {name yg} [list NW4 $yN0 NW3 $yN1] {
        set x [D $name x]
        set yedge [expr {$yg > [D $name y] ? [D $name top] : [D $name bot]}]
        rect poly [expr {$x - 0.065}] $yedge [expr {$x + 0.065}] $yg
        hwire poly $yg [expr {$x - 0.065}] $x_gate
        pcont $x_gate $yg
    }
    set yG0 $yN0; set yG1 $yN1             ;# GATE via1 stacked on the poly contact

    # --- drains joined on Metal1 within a row
    set yc [D N3 y]; set yw [D NW4 y]
    rect metal1 [expr {[D N3 drn] - 0.13}] [expr {max($yc,$yw) - 0.18}] \
                [expr {[D NW4 drn] + 0.13}] [expr {min($yc,$yw) + 0.13}]   ;# X4: N3 - NW4
    set yc [D N2 y]; set yw [D NW3 y]
    rect metal1 [expr {[D N2 drn] - 0.13}] [expr {max($yc,$yw) - 0.13}] \
                [expr {[D NW3 drn] + 0.13}] [expr {min($yc,$yw) + 0.18}]   ;# X3: N2 - NW3
    set yp [D P3 y]
    rect metal1 [expr {[D P3 drn] - 0.13}] [expr {$yp - 0.13}] [expr {$xX4 + 0.15}] [expr {$yp + 0.13}] ;# X4: P3

    # --- Metal2 spines (vias at each end and at each drain)
    spine $xX1 [list [D N1 y] [D P1 y] $yP1]
    spine $xX2 [list $yP0 [D P4 y] [D N4 y]]
    spine $xX3 [list $yN0 [D P2 y] [D N2 y]]
    spine $xX4 [list [D N3 y] $yp $yN1]
    set xQ [D NO drn]
    spine $xQ [list [D NO y] [D PO y]]
    spine $xD [list [D NW4 y] $yM1]
    spine $x_gate [list $yG0 $yG1]
    set xDB [D NI drn]
    set yDB [ry 1 0.56]                    ;# Metal3 track for DB; its via2 pads overlap the via1 pads
    spine $xDB [list [D PI y] [D NI y]]
    via2 $xDB $yDB
    spine [D NW3 src] [list $yDB [D NW3 y]] 1
    via2 [D NW3 src] $yDB
    hwire metal3 $yDB $xDB [D NW3 src]

    # --- pins (port order = spec ucx_quatro_latch_1.pins) and node labels
    set h [expr {[S rail_width] / 2.0}]
    set R [S row_height]; set H [S height]
    set w2 [expr {[S wire] / 2.0}]
    pin D metal2 [expr {$xD - $w2}] [expr {[D NW4 y] - 0.15}] [expr {$xD + $w2}] [expr {$yM1 + 0.15}] 1 input
    pin GATE metal2 [expr {$x_gate - $w2}] [expr {$yG0 - 0.15}] [expr {$x_gate + $w2}] [expr {$yG1 + 0.15}] 2 input
    pin Q metal2 [expr {$xQ - $w2}] [expr {[D NO y] - 0.15}] [expr {$xQ + $w2}] [expr {[D PO y] + 0.15}] 3 output
    pin VDD metal1 0 [expr {$R - $h}] $width [expr {$R + $h}] 4 inout power
    pin VSS metal1 0 [expr {-$h}] $width $h 5 inout ground
    pin VSS metal1 0 [expr {$H - $h}] $width [expr {$H + $h}] 5 inout ground
    foreach {node dev} {X1 N1 X2 N4 X3 N2 X4 N3 DB NI} {
        set x [D $dev drn]; set y [D $dev y]
        pin $node metal1 [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    }
    finish
}

# Metal2 spine at X through the given heights, a via1 at each; with VIA_SKIP=1
# the first height gets no via1 (it is a via2 landing).
proc ucx_quatro_latch_1::spine {x ys {via_skip 0}} {
    set s [lsort -real $ys]
    vwire metal2 $x [lindex $s 0] [lindex $s end]
    set i 0
    foreach y $ys {
        if {!($via_skip && $i == 0)} { via1 $x $y }
        incr i
    }
}
