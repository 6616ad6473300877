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
    namespace export begin finish device dev D S ry snap rect square hwire vwire \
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
    set yc [ry $row [expr {$edge + $w / 2.0}]]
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
# Rails, ptap ring, NWell and ntap bar of a slice WIDTH wide; begins the cell.
proc ucrux::slice::begin {name width} {
    variable cell $name; variable devcache [dict create]; variable devices [dict create]
    set grid [S width_grid]
    set n [expr {$width / $grid}]
    if {abs($n - round($n)) > 1e-6} { error "slice width $width um is not on the $grid um grid" }
    set ::ucrux::slice::width $width
    load $name
    select top cell
    erase
    set H [S height]; set R [S row_height]; set rw [expr {[S rail_width] / 2.0}]
    set t [expr {[S ring_tap_width] / 2.0}]
    # Metal1 rails: VSS on both slice edges, VDD on the middle line.
    foreach y [list 0.0 $H] { hwire metal1 $y 0.0 $width [S rail_width] }
    hwire metal1 $R 0.0 $width [S rail_width]
    # ptap ring, centred on the slice outline, contacts under the VSS rails and,
    # on the sides, in the two p-type corners only (the VDD rail crosses the middle).
    hwire psd 0.0 [expr {-$t}] [expr {$width + $t}] [S ring_tap_width]
    hwire psd $H [expr {-$t}] [expr {$width + $t}] [S ring_tap_width]
    vwire psd 0.0 [expr {-$t}] [expr {$H + $t}] [S ring_tap_width]
    vwire psd $width [expr {-$t}] [expr {$H + $t}] [S ring_tap_width]
    set pitch [S ring_contact_pitch]
    for {set x [expr {$pitch / 2.0}]} {$x < $width} {set x [expr {$x + $pitch}]} {
        square psc $x 0.0 0.16
        square psc $x $H 0.16
    }
    lassign [S nwell_y] nwb nwt
    # One side contact 0.40 um from each VSS rail, tied to it by Metal1 (the VDD
    # rail crosses the ring's sides in the middle, so they carry no Metal1 there).
    foreach xe [list 0.0 $width] {
        square psc $xe 0.40 0.16
        square psc $xe [expr {$H - 0.40}] 0.16
        vwire metal1 $xe 0.0 0.70 0.30
        vwire metal1 $xe [expr {$H - 0.70}] $H 0.30
    }
    # NWell across the middle, NW_f away from the side ring.
    set inset [expr {$t + [S nwell_margin]}]
    rect nwell $inset $nwb [expr {$width - $inset}] $nwt
    # ntap bar under the VDD rail, NW_e inside the NWell.
    set ti [expr {$inset + [S ntap_inset]}]
    hwire nsd $R $ti [expr {$width - $ti}] [S ntap_width]
    for {set x [expr {$ti + 0.24}]} {$x + 0.24 <= $width - $ti} {set x [expr {$x + $pitch}]} {
        square nsc $x $R 0.16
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
