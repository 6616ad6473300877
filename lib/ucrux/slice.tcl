# ucrux::slice -- the slice template and the drawing procedures cells are built from.
# Runs inside Magic with the kit's tech (units: microns). All template numbers come
# from the spec (slice.*); a cell's layout.tcl only chooses columns and wires.
#
# Geometry: the slice is `height` tall, rows 0 (upright, y from 0) and 1 (mirrored
# about y = row_height). A coordinate given "in row R" is a bottom-row coordinate;
# [ry R y] maps it into row R.

source [file join [file dirname [info script]] kit.tcl]
namespace eval ucrux::slice {
    variable cell ""
    variable width 0
    variable devcache [dict create]
    variable devices [dict create]
    namespace export begin finish device dev D S ry snap rect square hwire vwire strip via_y strap \
        via1 via1_narrow via2 pcont gate_y gate_contact shared_gate source_to_rail pin
}

proc ucrux::slice::S {key} { return [ucrux::spec::get slice.$key] }

# Round to the kit's grid so painted edges never fall between grid points.
proc ucrux::slice::snap {v} {
    set g [ucrux::spec::get kit.grid]
    return [format %.3f [expr {round($v / $g) * $g}]]
}

# Map bottom-row coordinate Y into row ROW (0 upright, 1 mirrored).
proc ucrux::slice::ry {row y} {
    if {$row == 0} { return $y }
    if {$row == 1} { return [expr {[S height] - $y}] }
    error "row must be 0 or 1, got '$row'"
}

# ---------------------------------------------------------------- painting
# Paint LAYER on the rectangle (corners in any order).
proc ucrux::slice::rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1,$x2)}]]; set xb [snap [expr {max($x1,$x2)}]]
    set ya [snap [expr {min($y1,$y2)}]]; set yb [snap [expr {max($y1,$y2)}]]
    box values $xa $ya $xb $yb
    paint $layer
}

# Square of side SIDE centred at (X, Y).
proc ucrux::slice::square {layer x y side} {
    set h [expr {$side / 2.0}]
    rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}

# Horizontal wire of width W (default slice.wire) at height Y from X1 to X2.
proc ucrux::slice::hwire {layer y x1 x2 {w ""}} {
    if {$w eq ""} { set w [S wire] }
    rect $layer $x1 [expr {$y - $w/2.0}] $x2 [expr {$y + $w/2.0}]
}

# Vertical wire of width W at X from Y1 to Y2.
proc ucrux::slice::vwire {layer x y1 y2 {w ""}} {
    if {$w eq ""} { set w [S wire] }
    rect $layer [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] $y2
}

# Via1 (one 0.19 um cut) with Metal1 and Metal2 pads around it.
proc ucrux::slice::via1 {x y} {
    square metal1 $x $y [S pad]
    square metal2 $x $y [S pad]
    square via1 $x $y 0.20
}

# Via1 on a horizontal Metal1 track between two rows of pads: the Metal1 pad is
# only 0.21 um tall (V1_c 0.01 um enclosure) and 0.30 um long (V1_c1 0.05 um);
# the Metal2 pad runs along a vertical spine.
proc ucrux::slice::via1_narrow {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    rect metal2 [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$y + 0.15}]
    square via1 $x $y 0.20
}

# Via2 (one cut) with Metal2 and Metal3 pads.
proc ucrux::slice::via2 {x y} {
    square metal2 $x $y [S pad]
    square metal3 $x $y [S pad]
    square via2 $x $y 0.20
}

# Poly contact with poly and Metal1 pads.
proc ucrux::slice::pcont {x y} {
    square poly $x $y [S pad]
    square metal1 $x $y [S pad]
    square pc $x $y 0.16
}

# ---------------------------------------------------------------- devices
# Check a device size against the kit's minimum and the row's maximum.
proc ucrux::slice::check_size {name type w l} {
    set wmin [ucrux::spec::get kit.w_min]; set lmin [ucrux::spec::get kit.l_min]
    if {$w < $wmin} { error "device $name: W $w um is below the kit minimum $wmin um" }
    if {$l < $lmin} { error "device $name: L $l um is below the kit minimum $lmin um" }
    set wmax [S [expr {$type eq "nmos" ? "n_active_max_w" : "p_active_max_w"}]]
    if {$w > $wmax} { error "device $name: W $w um exceeds the slice row's $type maximum $wmax um" }
}

# Place a generated single-finger device NAME (TYPE nmos|pmos, W, L) with its gate
# at X in ROW. DRAIN says which side (left|right) of the gate is the drain.
# Returns a dict: x (gate), y (channel centre), w, src, drn (x of the source and
# drain Metal1 strips), top/bot (Activ edges), row, type.
proc ucrux::slice::device {name type w l x row drain} {
    variable devcache; variable devices; variable cell
    check_size $name $type $w $l
    set key $type/$w/$l
    if {![dict exists $devcache $key]} {
        set gen [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf 1 m 1 \
                     topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0 guard 0]
        dict set devcache $key $gen
        load $cell
    }
    set gen [dict get $devcache $key]
    set edge [S [expr {$type eq "nmos" ? "n_active_bottom" : "p_active_bottom"}]]
    # Below 0.30 um the generator draws source/drain Activ 0.30 um tall around the
    # contacts (0.16 um cut, 0.07 um enclosure, Cnt_c) with the channel centred in it.
    set h [expr {max($w, 0.30)}]
    set yc [ry $row [expr {$edge + $h / 2.0}]]
    box values 0 0 0 0
    getcell $gen child 0 0 parent [snap $x] [snap $yc]
    identify $name
    set sd 0.255 ;# centre of the generator's source/drain Metal1 strips from the gate
    if {$drain eq "right"} { set drn [expr {$x + $sd}]; set src [expr {$x - $sd}] } \
    elseif {$drain eq "left"} { set drn [expr {$x - $sd}]; set src [expr {$x + $sd}] } \
    else { error "device $name: drain must be left or right" }
    set d [dict create x $x y $yc w $w type $type row $row src $src drn $drn \
               bot [expr {$yc - $w/2.0}] top [expr {$yc + $w/2.0}]]
    dict set devices $name $d
    return $d
}

proc ucrux::slice::dev {name} { variable devices; return [dict get $devices $name] }

# y range {lo hi} of the source/drain Metal1 strips the generator draws on device
# NAME: 0.07 um inside Activ, or just the 0.16 um contact on a narrower device.
proc ucrux::slice::strip {name} {
    set h [expr {max([D $name w] / 2.0 - 0.07, 0.08)}]
    set y [D $name y]
    return [list [expr {$y - $h}] [expr {$y + $h}]]
}

# Sign (+1/-1) of the direction from device NAME towards its gate-contact row.
proc ucrux::slice::toward_gates {name} {
    return [expr {[gate_y $name] > [D $name y] ? 1 : -1}]
}

# y of a via1 onto device NAME's source/drain strip: its 0.30 um Metal1 pad stays
# on the strip and 0.18 um (M1_b) from the gate pads of the device's row.
proc ucrux::slice::via_y {name} {
    set s [toward_gates $name]
    set limit [expr {[gate_y $name] - $s * ([S pad] / 2.0 + 0.18 + [S pad] / 2.0)}]
    set y [D $name y]
    return [expr {$s > 0 ? min($y, $limit) : max($y, $limit)}]
}

# Metal1 strap joining the strips of devices A and B (one row) from x X0 to X1:
# where the strips overlap, at least 0.26 um tall, grown away from the gate pads.
proc ucrux::slice::strap {a b x0 x1} {
    lassign [strip $a] alo ahi; lassign [strip $b] blo bhi
    set lo [expr {max($alo, $blo)}]; set hi [expr {min($ahi, $bhi)}]
    if {$hi - $lo < 0.26} {
        if {[toward_gates $a] > 0} { set lo [expr {$hi - 0.26}] } else { set hi [expr {$lo + 0.26}] }
    }
    rect metal1 $x0 $lo $x1 $hi
}
proc ucrux::slice::D {name key} { variable devices; return [dict get $devices $name $key] }

# y of the gate-contact row on the side of device NAME facing the row's middle.
proc ucrux::slice::gate_y {name} {
    set row [D $name row]
    set y [S [expr {[D $name type] eq "nmos" ? "n_gate_y" : "p_gate_y"}]]
    return [ry $row $y]
}

# Gate contact of device NAME at the gate-contact row, poly joined to the gate.
proc ucrux::slice::gate_contact {name} {
    set x [D $name x]; set yg [gate_y $name]
    set yedge [expr {$yg > [D $name y] ? [D $name top] : [D $name bot]}]
    rect poly [expr {$x - 0.065}] $yedge [expr {$x + 0.065}] $yg
    pcont $x $yg
    return [list $x $yg]
}

# Join the gates of an NMOS and a PMOS in one column (an inverter) with poly and
# put their shared contact at height Y.
proc ucrux::slice::shared_gate {nname pname y} {
    set x [D $nname x]
    if {abs($x - [D $pname x]) > 1e-6} { error "shared_gate: $nname and $pname are not in one column" }
    set ys [list [D $nname bot] [D $nname top] [D $pname bot] [D $pname top]]
    set lo [lindex [lsort -real $ys] 1]; set hi [lindex [lsort -real $ys] 2]
    rect poly [expr {$x - 0.065}] $lo [expr {$x + 0.065}] $hi
    pcont $x $y
}

# Metal1 from a source strip of device NAME to the rail it belongs to (VSS for
# NMOS at the slice edge, VDD for PMOS at the middle).
proc ucrux::slice::source_to_rail {name} {
    set x [D $name src]
    set yc [D $name y]
    set row [D $name row]
    if {[D $name type] eq "nmos"} { set rail [ry $row 0.0] } else { set rail [S row_height] }
    vwire metal1 $x $yc $rail 0.26
}

# ---------------------------------------------------------------- template
# Rails, tap ring and NWell of a slice WIDTH wide; begins the cell.
#
# Past the outline the slice draws only what the kit's own cells draw past
# theirs: the Metal1 rails and the taps along them, centred on the row edges as
# the kit draws them (slice.rail_tap), and NWell past the side edges
# (slice.nwell_past_side). Along the side edges the ring lies inside the outline,
# so an abutted slice or kit cell keeps its own. Ring, in bottom-row coordinates
# (the top row mirrors it):
#   ptap  along the VSS rail (centred), and up both side edges (slice.side_ptap_x)
#         to slice.side_ptap_top
#   ntap  along the VDD rail (centred), and up both side edges (slice.side_ntap_x)
#         from slice.side_ntap_bottom, inside the NWell band
proc ucrux::slice::begin {name width} {
    variable cell $name; variable devcache [dict create]; variable devices [dict create]
    set grid [S width_grid]
    set n [expr {$width / $grid}]
    if {abs($n - round($n)) > 1e-6} { error "slice width $width um is not on the $grid um grid" }
    set ::ucrux::slice::width $width
    load $name
    select top cell
    erase
    set H [S height]; set R [S row_height]
    set t [S ring_tap_width]
    # Metal1 rails: VSS on both slice edges, VDD on the middle line.
    foreach y [list 0.0 $H] { hwire metal1 $y 0.0 $width [S rail_width] }
    hwire metal1 $R 0.0 $width [S rail_width]
    lassign [S nwell_y] nwb nwt
    set nx [S nwell_past_side]
    rect nwell [expr {-$nx}] $nwb [expr {$width + $nx}] $nwt
    foreach row {0 1} {
        ring_row $row $width
    }
    # ntap along the VDD rail, across the whole width (it merges with the kit
    # cells' own ntap, which also reaches their side edges).
    hwire nsd $R 0.0 $width $t
    contact_row nsc $R 0.0 $width
}

# One row's part of the ring: the ptap along its VSS rail and up both side edges,
# and the side ntap strips from the NWell band down to the VDD rail's ntap.
proc ucrux::slice::ring_row {row width} {
    set t [S ring_tap_width]; set R [S row_height]
    set ptop [S side_ptap_top]
    lassign [S side_ptap_x] px0 px1
    lassign [S side_ntap_x] nx0 nx1
    set nbot [S side_ntap_bottom]
    set pitch [S ring_contact_pitch]
    # ptap along the VSS rail, centred on it, contacts under the rail.
    hwire psd [ry $row 0.0] 0.0 $width $t
    contact_row psc [ry $row 0.0] 0.0 $width
    foreach {x0 x1} [list $px0 $px1 [expr {$width - $px1}] [expr {$width - $px0}]] {
        # ptap up the side edge, with its own contacts and Metal1 down to the rail.
        rect psd $x0 [ry $row 0.0] $x1 [ry $row $ptop]
        set xc [expr {($x0 + $x1) / 2.0}]
        rect metal1 [expr {$xc - 0.13}] [ry $row 0.0] [expr {$xc + 0.13}] [ry $row [expr {$ptop - 0.07}]]
        # Contacts from the strip's top down, 0.18 um (Cnt_b) above the rail's.
        for {set y [expr {$ptop - 0.15}]} {$y - 0.08 >= 0.08 + 0.18} {set y [expr {$y - $pitch}]} {
            square psc $xc [ry $row $y] 0.16
        }
    }
    foreach {x0 x1} [list $nx0 $nx1 [expr {$width - $nx1}] [expr {$width - $nx0}]] {
        # ntap up the side edge, inset so a kit cell's pSD beside it keeps pSD.d1.
        rect nsd $x0 [ry $row $nbot] $x1 [ry $row $R]
        rect metal1 $x0 [ry $row [expr {$nbot + 0.07}]] $x1 [ry $row $R]
        set xc [expr {($x0 + $x1) / 2.0}]
        for {set y [expr {$R - $t / 2.0 - $pitch}]} {$y - 0.08 - 0.07 >= $nbot} {set y [expr {$y - $pitch}]} {
            square nsc $xc [ry $row $y] 0.16
        }
    }
}

# Contacts of LAYER (0.16 um) along a tap strip at height Y, one per
# slice.ring_contact_pitch, centred in each pitch cell between X0 and X1.
proc ucrux::slice::contact_row {layer y x0 x1} {
    set pitch [S ring_contact_pitch]
    for {set x [expr {$x0 + $pitch / 2.0}]} {$x + $pitch / 2.0 <= $x1 + 1e-6} {set x [expr {$x + $pitch}]} {
        square $layer $x $y 0.16
    }
}

# Label LAYER at the rectangle as NAME; with INDEX it becomes port INDEX with the
# given class/use (a pin of the cell).
proc ucrux::slice::pin {name layer x1 y1 x2 y2 {index ""} {class ""} {use signal}} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $name c $layer
    if {$index ne ""} {
        select area label
        port make $index
        port class $class
        port use $use
    }
}

# Outline, LEF properties, and save. The outline is the slice box, rails centred on it.
# The macro names the project's double-height site (spec slice.site; its
# definition is the library LEF flow/build_cell.tcl writes).
proc ucrux::slice::finish {} {
    variable cell; variable width
    select top cell
    property FIXED_BBOX "0 0 [snap $width] [snap [S height]]"
    property LEFclass CORE
    property LEFsite [S site]
    property LEFsymmetry [S macro_symmetry]
}
