# LVS gate (verify/lvs): both tools on the built cell against the committed
# schematic, and the must-fail cases, each a deliberate-test-bug patch
# (tests/cases/lvs_*.patch) applied to a copy of the schematic and caught by
# LVS alone. The damaged-layout case (storage-node contact removed) is in
# tests/damage.test.tcl.

proc lvs_gate {} { return [file join $::root verify lvs] }
proc lvs_schematic {} { return [file join $::root cells ucx_quatro_latch_1 ucx_quatro_latch_1.spice] }

# A copy of the schematic in this case's run folder, with PATCH applied ("" for none).
proc lvs_schematic_copy {patch} {
    set copy [copy_repo [file join $::rundir src] cells/ucx_quatro_latch_1/ucx_quatro_latch_1.spice]
    if {$patch ne ""} { apply_patch $copy $patch }
    return [file join $copy cells ucx_quatro_latch_1 ucx_quatro_latch_1.spice]
}

# Gate arguments for TOOL on the built cell: KLayout reads the GDS, netgen the
# Magic extraction that `make` wrote.
proc lvs_args {tool schematic {out lvs}} {
    set a [list [lvs_gate] --tool $tool --schematic $schematic --top ucx_quatro_latch_1 \
               --out [file join $::rundir $out]]
    if {$tool eq "klayout"} {
        lappend a --gds [built ucx_quatro_latch_1 ucx_quatro_latch_1.gds]
    } else {
        lappend a --extracted [built ucx_quatro_latch_1 ucx_quatro_latch_1.lvs.spice]
    }
    return $a
}

# W of device NAME (um) in a schematic file.
proc lvs_device_w {path name} {
    foreach line [split [read_file $path] \n] {
        if {[regexp -nocase "^X$name\\s.*\\sw=(\[0-9.eE+-\]+)u\\s" $line -> w]} { return $w }
    }
    fail "no device X$name with a w=...u in $path"
}

case lvs_klayout_passes {
    set out [expect_pass {*}[lvs_args klayout [lvs_schematic]]]
    assert {[regexp -line {^VERDICT lvs PASS klayout: Netlists match} $out]} "no KLayout match line:\n$out"
}

case lvs_netgen_passes {
    set out [expect_pass {*}[lvs_args netgen [lvs_schematic]]]
    assert {[regexp -line {^VERDICT lvs PASS netgen: Circuits match uniquely} $out]} "no netgen match line:\n$out"
}

# netgen with no --extracted: the gate extracts the GDS with Magic itself.
case lvs_netgen_from_gds_passes {
    set out [expect_pass [lvs_gate] --tool netgen --gds [built ucx_quatro_latch_1 ucx_quatro_latch_1.gds] \
                 --schematic [lvs_schematic] --top ucx_quatro_latch_1 --out $::rundir/lvs]
    assert {[regexp -line {^TIME magic-extract } $out]} "Magic did not run:\n$out"
}

# The W patches move N1 by exactly the spec's fault factors (lvs.fault_w_factor).
case lvs_w_patches_follow_spec {
    source [file join $::root lib ucrux spec.tcl]
    lassign [ucrux::spec::get lvs.fault_w_factor] below above
    set w0 [lvs_device_w [lvs_schematic] N1]
    foreach {patch factor} [list lvs_w_below.patch $below lvs_w_above.patch $above] {
        file delete -force [file join $::rundir src]
        set w [lvs_device_w [lvs_schematic_copy $patch] N1]
        assert {abs($w - $w0 * $factor) < 1e-9} "$patch: N1 W $w is not $w0 x $factor"
    }
    # Both lie outside netgen's tolerance (spec lvs.netgen_mos_tolerance).
    set tol [ucrux::spec::get lvs.netgen_mos_tolerance]
    assert {abs($above - 1) > $tol && abs(1 - $below) > $tol} "fault factors $below/$above lie inside the tolerance $tol"
}

# Must-fail cases: {name patch klayout-reason netgen-reason}.
foreach {name patch klayout_reason netgen_reason} {
    w_above       lvs_w_above.patch
        {klayout: Netlists don't match.*DEVICE .*schematic=N1 .*W layout 0\.5 schematic 0\.5075 \(\+1\.50%\)}
        {netgen: Property errors were found: W circuit1: 5e-07\s+circuit2: 5\.075e-07}
    w_below       lvs_w_below.patch
        {klayout: Netlists don't match.*DEVICE .*schematic=N1 .*W layout 0\.5 schematic 0\.4925 \(-1\.50%\)}
        {netgen: Property errors were found: W circuit1: 5e-07\s+circuit2: 4\.925e-07}
    ports_swapped lvs_ports_swapped.patch
        {port order of \.subckt ucx_quatro_latch_1 is 'Q GATE D VDD VSS', the interface says 'D GATE Q VDD VSS'}
        {port order of \.subckt ucx_quatro_latch_1 is 'Q GATE D VDD VSS', the interface says 'D GATE Q VDD VSS'}
    d_gate_swapped lvs_d_gate_swapped.patch
        {klayout: Netlists don't match.*PIN layout=(D|GATE) schematic=(GATE|D) }
        {netgen: (Netlists do not match|failed pin matching)}
    x1_cut        lvs_x1_cut.patch
        {klayout: Netlists don't match.*NET .*schematic=X1(_CUT)? }
        {netgen: Netlists do not match}
    truncated     lvs_truncated.patch
        {schematic: .*\.subckt ucx_quatro_latch_1 \(line \d+\) has no \.ends: truncated netlist}
        {schematic: .*\.subckt ucx_quatro_latch_1 \(line \d+\) has no \.ends: truncated netlist}
} {
    foreach tool {klayout netgen} {
        set reason [set ${tool}_reason]
        case lvs_${name}_fails_$tool [list apply {{tool patch reason} {
            expect_fail $reason {*}[lvs_args $tool [lvs_schematic_copy $patch]]
        }} $tool $patch $reason]
    }
}

# The same port check on the unpatched schematic against another order given
# with --pins: only the two swapped ports differ, the rest are right.
case lvs_pins_argument_order_fails {
    expect_fail {port order of \.subckt ucx_quatro_latch_1 is 'D GATE Q VDD VSS', the interface says 'D GATE Q VSS VDD'} \
        {*}[lvs_args netgen [lvs_schematic]] --pins "D GATE Q VSS VDD"
}

case lvs_netgen_truncated_extraction_fails {
    set text [read_file [built ucx_quatro_latch_1 ucx_quatro_latch_1.lvs.spice]]
    set cut [string last ".ends" $text]
    assert {$cut > 0} "the extraction has no .ends"
    write_file $::rundir/truncated.spice [string range $text 0 [expr {$cut - 1}]]
    expect_fail {extracted netlist: .*has no \.ends: truncated netlist} [lvs_gate] --tool netgen \
        --extracted $::rundir/truncated.spice --schematic [lvs_schematic] --top ucx_quatro_latch_1 --out $::rundir/lvs
}

case lvs_klayout_truncated_gds_fails {
    set src [built ucx_quatro_latch_1 ucx_quatro_latch_1.gds]
    set f [open $src rb]; set bytes [read $f]; close $f
    set g [open $::rundir/truncated.gds wb]; puts -nonewline $g [string range $bytes 0 [expr {[string length $bytes] / 2}]]; close $g
    expect_fail {cannot read GDS .*truncated or corrupt} [lvs_gate] --tool klayout --gds $::rundir/truncated.gds \
        --schematic [lvs_schematic] --top ucx_quatro_latch_1 --out $::rundir/lvs
}

case lvs_missing_schematic_fails {
    set out $::rundir/lvs
    expect_fail {schematic not found: } [lvs_gate] --tool netgen --extracted [built ucx_quatro_latch_1 ucx_quatro_latch_1.lvs.spice] \
        --schematic $::rundir/no_such.spice --top ucx_quatro_latch_1 --out $out
    assert {![file exists $out]} "a missing schematic wrote $out"
}

case lvs_bad_tool_fails {
    set out $::rundir/lvs
    expect_fail {bad arguments: --tool must be klayout or netgen} [lvs_gate] --tool calibre \
        --gds [built ucx_quatro_latch_1 ucx_quatro_latch_1.gds] --schematic [lvs_schematic] --top ucx_quatro_latch_1 --out $out
    assert {![file exists $out]} "a bad --tool wrote $out"
}

# A cell with no spec key <cell>.pins and no --pins: the port order cannot be checked, so it fails.
case lvs_no_pin_order_fails {
    expect_fail {no --pins and no spec key no_such_cell\.pins} [lvs_gate] --tool netgen \
        --extracted [built ucx_quatro_latch_1 ucx_quatro_latch_1.lvs.spice] --schematic [lvs_schematic] \
        --top no_such_cell --out $::rundir/lvs
}

case lvs_pdk_root_unset_fails {
    expect_fail {PDK_ROOT is not set} env -u PDK_ROOT {*}[lvs_args klayout [lvs_schematic]]
    assert {![file exists $::rundir/lvs]} "a missing kit wrote the run folder"
}

# PATH holding only tclsh (for the gate itself): netgen is missing.
case lvs_missing_netgen_fails {
    file mkdir $::rundir/bin
    file link -symbolic $::rundir/bin/tclsh [info nameofexecutable]
    expect_fail {tool not found on PATH: netgen} env PATH=$::rundir/bin {*}[lvs_args netgen [lvs_schematic]]
    assert {![file exists $::rundir/lvs]} "a missing tool wrote the run folder"
}
