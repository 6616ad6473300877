# ORFS hook (PRE_DETAIL_ROUTE_TCL): remove the power grid's via stacks that
# would short a slice's Metal2.
#
# The platform's pdn.tcl drops a Metal1-to-TopMetal1 via stack onto every
# Metal1 rail under each TopMetal1 stripe, before placement and without looking
# at the cells. A slice is two rows high and carries vertical Metal2 across its
# middle (VDD) rail, so a stack landing there shorts that Metal2 to VDD; the
# router and the DRC deck both take the merged shape as one net, and only LVS
# sees it. After placement, this hook removes each stack whose Metal2 comes
# within the Metal2 spacing of a slice's Metal2 (pins and obstructions). The rail
# under a removed stack stays fed along its row from the other stripes and the ring.
#
# A slice is a macro whose SITE is the library's slice site (env UCRUX_SLICE_SITE).

proc ucrux_pdn_box_overlaps {a b gap} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    expr {$ax0 < $bx1 + $gap && $bx0 < $ax1 + $gap && $ay0 < $by1 + $gap && $by0 < $ay1 + $gap}
}

# Master box {x0 y0 x1 y1} placed as INST (orientations a row allows).
proc ucrux_pdn_place_box {inst box} {
    lassign $box x0 y0 x1 y1
    set master [$inst getMaster]
    set w [$master getWidth]
    set h [$master getHeight]
    set bb [$inst getBBox]
    set xl [$bb xMin]
    set yl [$bb yMin]
    switch -- [$inst getOrient] {
        R0   { return [list [expr {$xl + $x0}] [expr {$yl + $y0}] [expr {$xl + $x1}] [expr {$yl + $y1}]] }
        MX   { return [list [expr {$xl + $x0}] [expr {$yl + $h - $y1}] [expr {$xl + $x1}] [expr {$yl + $h - $y0}]] }
        MY   { return [list [expr {$xl + $w - $x1}] [expr {$yl + $y0}] [expr {$xl + $w - $x0}] [expr {$yl + $y1}]] }
        R180 { return [list [expr {$xl + $w - $x1}] [expr {$yl + $h - $y1}] [expr {$xl + $w - $x0}] [expr {$yl + $h - $y0}]] }
        default { error "ucrux slice_pdn_vias: [$inst getName] has orientation [$inst getOrient]" }
    }
}

proc ucrux_pdn_slice_metal2 {block site layer} {
    set boxes {}
    set nslices 0
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        set s [$master getSite]
        if {$s eq "NULL" || $s eq "" || [$s getName] ne $site} continue
        incr nslices
        set shapes [$master getObstructions]
        foreach mterm [$master getMTerms] {
            foreach mpin [$mterm getMPins] { lappend shapes {*}[$mpin getGeometry] }
        }
        foreach b $shapes {
            set l [$b getTechLayer]
            if {$l eq "NULL" || [$l getName] ne $layer} continue
            lappend boxes [ucrux_pdn_place_box $inst [list [$b xMin] [$b yMin] [$b xMax] [$b yMax]]]
        }
    }
    return [list $nslices $boxes]
}

proc ucrux_pdn_via_layers {sbox} {
    set v [$sbox getBlockVia]
    if {$v eq "NULL" || $v eq ""} { set v [$sbox getTechVia] }
    return [list [[$v getBottomLayer] getName] [[$v getTopLayer] getName]]
}

proc ucrux_slice_pdn_vias {} {
    if {![info exists ::env(UCRUX_SLICE_SITE)] || $::env(UCRUX_SLICE_SITE) eq ""} {
        error "ucrux slice_pdn_vias: UCRUX_SLICE_SITE is not set"
    }
    set site $::env(UCRUX_SLICE_SITE)
    set block [ord::get_db_block]
    set tech [[ord::get_db] getTech]
    set m2 [$tech findLayer Metal2]
    if {$m2 eq "NULL"} { error "ucrux slice_pdn_vias: no Metal2 in the tech LEF" }
    set gap [$m2 getSpacing]
    lassign [ucrux_pdn_slice_metal2 $block $site Metal2] nslices m2boxes
    set removed 0
    foreach net [$block getNets] {
        if {[$net getSigType] ni {POWER GROUND}} continue
        foreach sw [$net getSWires] {
            # Stack centres whose Metal2 meets a slice's Metal2.
            set hit {}
            foreach sb [$sw getWires] {
                if {![$sb isVia]} continue
                if {"Metal2" ni [ucrux_pdn_via_layers $sb]} continue
                set vb [list [$sb xMin] [$sb yMin] [$sb xMax] [$sb yMax]]
                foreach mb $m2boxes {
                    if {[ucrux_pdn_box_overlaps $vb $mb $gap]} {
                        dict set hit "[expr {[$sb xMin] + [$sb xMax]}],[expr {[$sb yMin] + [$sb yMax]}]" 1
                        break
                    }
                }
            }
            if {![dict size $hit]} continue
            # The stack: every via on that centre, and the landing pads (wires on
            # that centre inside the vias' extent); never a rail or a stripe.
            set stacks {}
            foreach sb [$sw getWires] {
                set c "[expr {[$sb xMin] + [$sb xMax]}],[expr {[$sb yMin] + [$sb yMax]}]"
                if {![$sb isVia] || ![dict exists $hit $c]} continue
                set b [list [$sb xMin] [$sb yMin] [$sb xMax] [$sb yMax]]
                if {[dict exists $stacks $c]} {
                    lassign [dict get $stacks $c] x0 y0 x1 y1
                    set b [list [expr {min($x0, [lindex $b 0])}] [expr {min($y0, [lindex $b 1])}] \
                               [expr {max($x1, [lindex $b 2])}] [expr {max($y1, [lindex $b 3])}]]
                }
                dict set stacks $c $b
            }
            set doomed {}
            foreach sb [$sw getWires] {
                set c "[expr {[$sb xMin] + [$sb xMax]}],[expr {[$sb yMin] + [$sb yMax]}]"
                if {![dict exists $stacks $c]} continue
                lassign [dict get $stacks $c] x0 y0 x1 y1
                if {[$sb isVia] || ([$sb xMin] >= $x0 && [$sb yMin] >= $y0 && [$sb xMax] <= $x1 && [$sb yMax] <= $y1)} {
                    lappend doomed $sb
                }
            }
            foreach sb $doomed {
                odb::dbSBox_destroy $sb
                incr removed
            }
            puts "ucrux slice_pdn_vias: [$net getName]: removed [dict size $hit] via stack(s) over slice Metal2"
        }
    }
    puts "ucrux slice_pdn_vias: $nslices slice(s) of site $site, [llength $m2boxes] Metal2 shape(s), $removed via(s) and pad(s) removed"
}

ucrux_slice_pdn_vias
