# Magic script for the LEF gate's tests: draws a small cell `lefcell` (not a
# circuit) with ports on Metal1 (VSS on two rails that no metal joins, VDD) and
# Metal2 (A, B), writes lefcell.gds and lefcell.lef into the current folder.
# Run: magic -dnull -noconsole -rcfile <kit magicrc> lef_magic_cell.tcl
cellname rename (UNNAMED) lefcell
load lefcell
proc port_rect {name layer x1 y1 x2 y2 index} {
    box values $x1 $y1 $x2 $y2
    paint $layer
    label $name FreeSans 0.1 0 0 0 c $layer
    port make $index
}
port_rect VSS m1 0 -0.22 2.88 0.22 1
port_rect VSS m1 0 7.34 2.88 7.78 1
port_rect VDD m1 0 3.56 2.88 4.0 2
port_rect A m2 0.38 0.6 0.58 3.0 3
port_rect B m2 1.34 4.6 1.54 7.0 4
box values 0 0 2.88 7.56
property FIXED_BBOX [box values]
gds write lefcell.gds
lef write lefcell.lef
quit -noprompt
