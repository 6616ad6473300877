# ucx_quatro_latch_1 -- layout of the plain Quatro latch as one slice.
# Sourced inside Magic by flow/build_cell.tcl, after lib/ucrux/slice.tcl.
#
# Floor plan (x grows right; row 0 is the bottom, row 1 the mirrored top row):
#   row 0:  N1/P1 (X1)   NI/PI (DB = not D)   N3/P3 (X4)   NW4/PW4 (DBF -> X4)   NB/PB (DBF = not DB)
#   row 1:  N4/P4 (X2)   NO/PO (Q = not X3)   N2/P2 (X3)   NW3/PW3 (DB -> X3)    NG/PG (GATEB)
# The same-value pairs (X1,X4) and (X2,X3) sit at opposite ends of their row, at
# least spacing.min_um apart; X3 and X4 sit side by side as in the thesis (4.1.1).
# Gate lines run along each row on Metal1: row 0 carries X3 (N gates) and X2
# (P gates), row 1 carries X4 (N gates) and X1 (P gates). Vertical Metal2 spines
# join each storage node's drains to the gate line of the other row. GATE and
# GATEB reach the write devices in poly; DB crosses to row 1 on Metal3 and comes
# back down on Metal2 to the DBF inverter. D and GATE drive transistor gates only.
# Each signal pin is a Metal2 strip on a Metal2 track with a Via2 landing spot
# (spec ucx_quatro_latch_1.pin_landings) clear of other-net Metal2.

namespace eval ucx_quatro_latch_1 {
    namespace import ::ucrux::slice::*
    # Columns (um). col_left/col_right place the storage columns; their distance
    # sets the drain spacing of the same-value pairs (checked by verify/spacing).
    variable width      8.16
    variable col_left   1.15    ;# 0.21 um (Act_b) from the side ntap to a small PMOS's wider Activ
    variable col_mid    2.655   ;# the output inverter's drain (Q) lands on the 2.40 um Metal2 track
    variable col_right  4.205
    variable col_write  5.505
    variable x_gate     6.24    ;# GATE pin, on a Metal2 track
    variable x_gateb    6.72
    variable col_ginv   6.975   ;# GATE inverter (row 1) and DBF inverter (row 0): drains under the GATEB spine
    variable x_d        1.92    ;# D pin, on a Metal2 track
    variable x_db2      7.25    ;# DB down to the DBF inverter's gate, 0.21 um (M2 space) beside the GATEB via pads
    variable d_pin_y    {1.20 2.90} ;# D pin strip, bottom-row y
}

proc ucx_quatro_latch_1::W {name} {
    set d [dict get [ucrux::spec::get ucx_quatro_latch_1.devices] $name]
    return [lindex $d 4]
}

proc ucx_quatro_latch_1::build {} {
    variable width; variable col_left; variable col_mid; variable col_right
    variable col_write; variable x_gate; variable x_gateb; variable col_ginv
    variable x_d; variable x_db2; variable d_pin_y
    set L [ucrux::spec::get ucx_quatro_latch_1.l]
    begin ucx_quatro_latch_1 $width

    # --- devices (gate x, row, drain side)
    foreach {name type x row drain} [list \
        N1 nmos $col_left 0 right   P1 pmos $col_left 0 right \
        NI nmos $col_mid 0 right    PI pmos $col_mid 0 right \
        N3 nmos $col_right 0 right  P3 pmos $col_right 0 right \
        NW4 nmos $col_write 0 left  PW4 pmos $col_write 0 left \
        NB nmos $col_ginv 0 left    PB pmos $col_ginv 0 left \
        N4 nmos $col_left 1 left    P4 pmos $col_left 1 left \
        NO nmos $col_mid 1 left     PO pmos $col_mid 1 left \
        N2 nmos $col_right 1 right  P2 pmos $col_right 1 right \
        NW3 nmos $col_write 1 left  PW3 pmos $col_write 1 left \
        NG nmos $col_ginv 1 left    PG pmos $col_ginv 1 left] {
        device $name $type [W $name] $L $x $row $drain
    }
    foreach name {N1 P1 NI PI N3 P3 NB PB N4 P4 NO PO N2 P2 NG PG} { source_to_rail $name }

    # --- gate lines (Metal1) and inverter gates
    set yN0 [ry 0 [S n_gate_y]]; set yP0 [ry 0 [S p_gate_y]]; set yM0 [ry 0 [S mid_y]]
    set yN1 [ry 1 [S n_gate_y]]; set yP1 [ry 1 [S p_gate_y]]; set yM1 [ry 1 [S mid_y]]
    foreach name {N1 N3 P1 P3 N4 N2 P4 P2} { gate_contact $name }
    shared_gate NI PI $yM0              ;# input inverter gate (D) on the row-0 middle track
    shared_gate NB PB $yM0              ;# DBF inverter gate (DB) on the row-0 middle track
    shared_gate NO PO $yM1              ;# output inverter gate (X3) on the row-1 middle track
    shared_gate NG PG $yN1              ;# GATE inverter: its poly meets the GATE poly line
    set xX1 [D N1 drn]; set xX2 [D N4 drn]; set xX3 [D N2 drn]
    set xX4 [expr {$xX3 + 0.51}]        ;# next Metal2 track: 0.21 um (M2 space) beside the X3 via pads
    hwire metal1 $yN0 $col_left $xX3      ;# X3: N1, N3 gates
    hwire metal1 $yP0 $xX2 $col_right     ;# X2: P1, P3 gates
    hwire metal1 $yN1 $col_left $xX4      ;# X4: N4, N2 gates
    hwire metal1 $yP1 $col_left $col_right ;# X1: P4, P2 gates
    hwire metal1 $yM0 $x_d $col_mid       ;# D: input inverter gate, from the D pin on its left
    hwire metal1 $yM1 $col_mid $xX3       ;# X3: output inverter gate

    # --- GATE and GATEB. GATE: the NMOS write devices' gates run in poly to
    # contacts on the GATE spine (row 1's poly on to the GATE inverter). GATEB: a
    # contact on each PMOS write device's gate, Metal1 over to the GATEB spine,
    # which stands on the GATE inverter's drains.
    if {abs([D NG drn] - $x_gateb) > 1e-6} { error "the GATE inverter's drains are not under the GATEB spine" }
    foreach {name yg xs} [list NW4 $yN0 $x_gate NW3 $yN1 $col_ginv] {
        set x [D $name x]
        set yedge [expr {$yg > [D $name y] ? [D $name top] : [D $name bot]}]
        rect poly [expr {$x - 0.065}] $yedge [expr {$x + 0.065}] $yg
        hwire poly $yg [expr {$x - 0.065}] $xs
    }
    foreach {x y} [list $x_gate $yN0 $x_gate $yN1] { pcont $x $y }
    foreach {name yg} [list PW4 $yP0 PW3 $yP1] {
        gate_contact $name
        hwire metal1 $yg [D $name x] $x_gateb
    }

    # --- drains joined on Metal1 within a row
    foreach {a b} {N3 NW4 P3 PW4 N2 NW3 P2 PW3} {
        strap $a $b [expr {[D $a drn] - 0.13}] [expr {[D $b drn] + 0.13}]
    }

    # --- Metal2 spines (a via1 at each listed height)
    spine $xX1 [list [via_y N1] [via_y P1] $yP1]
    spine $xX2 [list $yP0 [via_y P4] [via_y N4]]
    spine $xX3 [list $yN0 [via_y P2] [via_y N2]]
    via1_narrow $xX3 $yM1                ;# the output inverter's gate line, between the P2 and N2 gate pads
    spine $xX4 [list [via_y N3] [via_y P3] $yN1]
    set xQ [D NO drn]
    spine $xQ [list [via_y PO] [via_y NO]]
    # D: its pin strip on a Metal2 track, one via1 onto the input inverter's gate line.
    vwire metal2 $x_d {*}$d_pin_y
    via1 $x_d $yM0
    # DBF: the DBF inverter's drains to the sources of NW4/PW4: one Metal1 strap
    # per device row, joined across the row's gate lines by a Metal2 spine.
    set xDBF [D NW4 src]
    spine $xDBF [list [via_y NW4] [via_y PW4]]
    foreach {a b} {NW4 NB PW4 PB} {
        strap $a $b [expr {$xDBF - 0.13}] [expr {[D $b drn] + 0.13}]
    }
    spine $x_gate [list $yN0 $yN1]
    # GATEB's via at yP0 has the narrow Metal1 pad: the DB contact of the DBF
    # inverter's gate sits just below it on the middle track.
    spine $x_gateb [list $yP0 [via_y PG] $yP1 [via_y NG]] 1
    via1_narrow $x_gateb $yP0
    # DB: input inverter (row 0) up its spine, over on Metal3, down to the row-1 write devices.
    set xDB [D NI drn]; set xDBw [D NW3 src]
    set yDB [via_y NW3]                      ;# Metal3 track for DB: its via2 stacks on the via1 of NW3's source
    spine $xDB [list [via_y NI] [via_y PI]]
    vwire metal2 $xDB [via_y PI] $yDB
    via2 $xDB $yDB
    spine $xDBw [list [via_y PW3] [via_y NW3]]
    via2 $xDBw $yDB
    hwire metal3 $yDB $xDB $x_db2
    # DB on to the DBF inverter's gate (row 0): down on Metal2, over on the middle track.
    via2 $x_db2 $yDB
    vwire metal2 $x_db2 $yM0 $yDB
    via1 $x_db2 $yM0
    hwire metal1 $yM0 $col_ginv $x_db2

    # --- pins (port order = spec ucx_quatro_latch_1.pins) and node labels
    set h [expr {[S rail_width] / 2.0}]
    set R [S row_height]; set H [S height]
    set w2 [expr {[S wire] / 2.0}]
    pin D metal2 [expr {$x_d - $w2}] [lindex $d_pin_y 0] [expr {$x_d + $w2}] [lindex $d_pin_y 1] 1 input
    pin GATE metal2 [expr {$x_gate - $w2}] [expr {$yN0 - 0.15}] [expr {$x_gate + $w2}] [expr {$yN1 + 0.15}] 2 input
    pin Q metal2 [expr {$xQ - $w2}] [expr {[via_y PO] - 0.15}] [expr {$xQ + $w2}] [expr {[via_y NO] + 0.15}] 3 output
    pin VDD metal1 0 [expr {$R - $h}] $width [expr {$R + $h}] 4 inout power
    pin VSS metal1 0 [expr {-$h}] $width $h 5 inout ground
    pin VSS metal1 0 [expr {$H - $h}] $width [expr {$H + $h}] 5 inout ground
    foreach {node dev} {X1 N1 X2 N4 X3 N2 X4 N3 DB NI DBF NB GATEB NG} {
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
