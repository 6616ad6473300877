# DRC gate (verify/drc): the kit's run_drc.py --no_density on the cell and on a
# 2x2 abutment array, and its must-fail cases. The damaged-layout case built
# from the cell's source is in tests/damage.test.tcl.

proc drc_gate {} { return [file join $::root verify drc] }

case drc_cell_passes {
    set out [expect_pass [drc_gate] --gds [built ucx_quatro_latch_1 ucx_quatro_latch_1.gds] \
                 --top ucx_quatro_latch_1 --out $::rundir/drc]
    assert {[regexp -line {^VERDICT drc PASS ucx_quatro_latch_1: 0 errors} $out]} "pass line does not name the cell:\n$out"
}

case drc_array_2x2_passes {
    set out [expect_pass [drc_gate] --gds [built ucx_quatro_latch_1 ucx_quatro_latch_1.gds] \
                 --top ucx_quatro_latch_1 --out $::rundir/drc --array 2x2]
    assert {[regexp -line {^VERDICT drc PASS ucx_quatro_latch_1_array_2x2: 0 errors} $out]} "pass line does not name the array:\n$out"
    # The array really holds four copies at the outline pitch.
    assert {[regexp -line {array OK cols=2 rows=2 pitch_x=\S+ pitch_y=\S+} $out]} "no array line:\n$out"
}

case drc_missing_gds_fails {
    set out $::rundir/drc
    expect_fail {GDS not found: .*no_such\.gds} [drc_gate] --gds $::rundir/no_such.gds \
        --top ucx_quatro_latch_1 --out $out
    assert {![file exists $out]} "a failed argument check wrote $out"
}

case drc_empty_gds_fails {
    write_file $::rundir/empty.gds ""
    expect_fail {GDS is empty} [drc_gate] --gds $::rundir/empty.gds --top ucx_quatro_latch_1 --out $::rundir/drc
}

# The real GDS cut in half: the gate must say it cannot read it, not report 0 errors.
case drc_truncated_gds_fails {
    set src [built ucx_quatro_latch_1 ucx_quatro_latch_1.gds]
    set f [open $src rb]; set bytes [read $f]; close $f
    set g [open $::rundir/truncated.gds wb]; puts -nonewline $g [string range $bytes 0 [expr {[string length $bytes] / 2}]]; close $g
    expect_fail {cannot read GDS .*truncated or corrupt} [drc_gate] --gds $::rundir/truncated.gds \
        --top ucx_quatro_latch_1 --out $::rundir/drc
}

case drc_wrong_top_fails {
    expect_fail {no cell no_such_cell in} [drc_gate] --gds [built ucx_quatro_latch_1 ucx_quatro_latch_1.gds] \
        --top no_such_cell --out $::rundir/drc
}

case drc_bad_array_argument_fails {
    foreach bad {2by2 0x2 2x -1x1} {
        set out $::rundir/drc_$bad
        expect_fail {bad arguments: --array wants COLSxROWS} [drc_gate] \
            --gds [built ucx_quatro_latch_1 ucx_quatro_latch_1.gds] --top ucx_quatro_latch_1 --out $out --array $bad
        assert {![file exists $out]} "bad --array $bad wrote $out"
    }
}

case drc_missing_argument_fails {
    expect_fail {bad arguments: --top is required} [drc_gate] \
        --gds [built ucx_quatro_latch_1 ucx_quatro_latch_1.gds] --out $::rundir/drc
    assert {![file exists $::rundir/drc]} "a missing argument wrote the run folder"
}

case drc_pdk_root_unset_fails {
    expect_fail {PDK_ROOT is not set} env -u PDK_ROOT [drc_gate] \
        --gds [built ucx_quatro_latch_1 ucx_quatro_latch_1.gds] --top ucx_quatro_latch_1 --out $::rundir/drc
    assert {![file exists $::rundir/drc]} "a missing kit wrote the run folder"
}

# A copy of the gate whose spec names the kit `nokit`, which is not installed.
case drc_kit_not_installed_fails {
    set copy [copy_repo $::rundir/src spec/ucrux.tcl lib/ucrux/spec.tcl lib/ucrux/kit.tcl \
                  verify/drc verify/lib/common.tcl verify/lib/gds.py verify/lib/helper.py verify/lib/drc_report.py]
    set spec [read_file $copy/spec/ucrux.tcl]
    assert {[regsub -line {^def kit\.name \S+} $spec {def kit.name nokit} spec] == 1} "spec has no kit.name line"
    write_file $copy/spec/ucrux.tcl $spec
    file attributes $copy/verify/drc -permissions u+x
    expect_fail {kit 'nokit' is not installed} $copy/verify/drc \
        --gds [built ucx_quatro_latch_1 ucx_quatro_latch_1.gds] --top ucx_quatro_latch_1 --out $::rundir/drc
}

# PATH holding only tclsh (for the gate itself): klayout is missing.
case drc_missing_klayout_fails {
    file mkdir $::rundir/bin
    file link -symbolic $::rundir/bin/tclsh [info nameofexecutable]
    expect_fail {tool not found on PATH: klayout} env PATH=$::rundir/bin [drc_gate] \
        --gds [built ucx_quatro_latch_1 ucx_quatro_latch_1.gds] --top ucx_quatro_latch_1 --out $::rundir/drc
    assert {![file exists $::rundir/drc]} "a missing tool wrote the run folder"
}

# A kit cell, read where it lies, checked as it is (control: 0 errors) and with
# one Metal1 space moved one grid step below M1.b (tests/cases/drc_m1_space_cut.py):
# exactly that one rule fails, every other rule still passes.
case drc_m1_space_cut_kit_cell_fails {
    source [file join $::root lib ucrux kit.tcl]
    set kit_gds [ucrux::kit::path stdcell_gds]
    set py [expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne "" ? $::env(PYTHON_EXE) : "python3"}]
    set ref sg13g2_dlhq_1
    lassign [run $py [file join $::root verify lib gds.py] array --gds $kit_gds --top $ref \
                 --cols 1 --rows 1 --out-gds $::rundir/$ref.gds --out-top ${ref}_alone] status text
    assert {$status == 0} "could not take $ref out of the kit GDS:\n$text"
    expect_pass [drc_gate] --gds $::rundir/$ref.gds --top ${ref}_alone --out $::rundir/drc_control
    lassign [run $py [file join $::root tests cases drc_m1_space_cut.py] --gds $::rundir/$ref.gds \
                 --top ${ref}_alone --out-gds $::rundir/damaged.gds] status text
    assert {$status == 0 && [regexp -line {^OK moved=.* gap_um=(\S+) m1_b_um=(\S+)} $text -> gap m1_b]} "damage script:\n$text"
    # One grid step (spec kit.grid) below the kit's M1.b.
    source [file join $::root lib ucrux spec.tcl]
    assert {abs($m1_b - $gap - [ucrux::spec::get kit.grid]) < 1e-6} "damaged gap $gap is not one grid step below M1.b $m1_b"
    expect_fail {: 1 DRC error\(s\): M1\.b=1 \(report} [drc_gate] --gds $::rundir/damaged.gds \
        --top ${ref}_alone --out $::rundir/drc
}

# The array check sees abutment faults that the cell alone does not have: a kit
# cell (read where it lies) passes alone, but two copies stacked at its outline
# pitch without the row flip that kit rows use put NWell against pSD.
case drc_array_abutment_fault_fails {
    source [file join $::root lib ucrux kit.tcl]
    set kit_gds [ucrux::kit::path stdcell_gds]
    expect_pass [drc_gate] --gds $kit_gds --top sg13g2_dlhq_1 --out $::rundir/drc_alone
    expect_fail {sg13g2_dlhq_1_array_1x2: \d+ DRC error\(s\): .*NW\.} [drc_gate] --gds $kit_gds \
        --top sg13g2_dlhq_1 --out $::rundir/drc --array 1x2
}
