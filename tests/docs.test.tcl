# Docs print from the committed code and reports; these cases keep them in step.

# Text between `<!-- NAME begin -->` and `<!-- NAME end -->` in FILE.
proc marked_block {file name} {
    set text [read_file $file]
    if {![regexp "<!-- $name begin -->\n(.*?)\n<!-- $name end -->" $text -> block]} {
        fail "$file has no block $name"
    }
    return $block
}

# Each README block is the print of its tool on a committed report:
# block name, the tool (tools/), its arguments (paths under the repository).
foreach {name block tool args} {
    docs_readme_qcrit_table_is_the_report   qcrit-table   qcrit_table.tcl   {reports/ucx_quatro_latch_1/qcrit.csv}
    docs_readme_compare_table_is_the_report compare-table compare_table.tcl {ucx_quatro_latch_1 reports/ucx_quatro_latch_1/compare.csv}
} {
    case $name [string map [list @BLOCK@ $block @TOOL@ $tool @ARGS@ $args] {
        set argv [lmap a {@ARGS@} {expr {[string match */* $a] ? [file join $::root $a] : $a}}]
        lassign [run tclsh [file join $::root tools @TOOL@] {*}$argv] status out
        assert {$status == 0} "@TOOL@ failed:\n$out"
        set block [marked_block [file join $::root README.md] @BLOCK@]
        assert {[string trim $block] eq [string trim $out]} "README block @BLOCK@ differs from the print of the committed report"
    }]
}

case docs_qcrit_table_refuses_a_garbled_report {
    set csv [file join $::rundir qcrit.csv]
    set text [read_file [file join $::root reports ucx_quatro_latch_1 qcrit.csv]]
    write_file $csv [string map {X3,0,pos,typical, X3,0,pos,typcal,} $text]
    lassign [run tclsh [file join $::root tools qcrit_table.tcl] $csv] status out
    assert {$status != 0} "a garbled row was printed:\n$out"
    assert {[string match "*bad row*" $out]} "failed, but not on the bad row:\n$out"
}

# Every case marked -unmet in the suite is a row of UNMET.md.
case docs_unmet_cases_are_listed {
    set unmet [read_file [file join $::root UNMET.md]]
    foreach f [glob -directory [file join $::root tests] *.test.tcl] {
        foreach {- name} [regexp -all -inline -line {^\s*case\s+(\S+)\s+-unmet} [read_file $f]] {
            assert {[string first $name $unmet] >= 0} "case $name is marked -unmet but not listed in UNMET.md"
        }
    }
}

# ---------------------------------------------------------------- the comparison table
proc compare_table {csv} {
    return [run tclsh [file join $::root tools compare_table.tcl] ucx_quatro_latch_1 $csv]
}

case docs_compare_table_refuses_a_garbled_report {
    set csv [file join $::rundir compare.csv]
    set text [read_file [file join $::root reports ucx_quatro_latch_1 compare.csv]]
    write_file $csv [string map {delay_d_q_rise_ps,typical, delay_d_q_rise_ps,typcal,} $text]
    lassign [compare_table $csv] status out
    assert {$status != 0} "a garbled row was printed:\n$out"
    assert {[string match "*typcal*" $out]} "failed, but not on the garbled row:\n$out"
    write_file $csv [join [lsearch -all -inline -not -glob [split $text \n] energy_d_fall_fJ,slow,*] \n]
    lassign [compare_table $csv] status out
    assert {$status != 0 && [string match "*no row energy_d_fall_fJ slow*" $out]} "a report without a row was printed:\n$out"
}

# The delay ratio range on unequal ratios: the greatest in the first delay row and
# the least in the last one, then the other way round; the range is the same.
case docs_compare_table_ratio_range_both_orders {
    set lines [split [string trim [read_file [file join $::root reports ucx_quatro_latch_1 compare.csv]]] \n]
    set delay [lsearch -all -glob $lines delay_*]
    foreach {first last} {3 0.5 0.5 3} {
        set copy $lines
        foreach i $delay {
            lassign [split [lindex $copy $i] ,] fig corner a b unit
            set ratio [expr {$i == [lindex $delay 0] ? $first : ($i == [lindex $delay end] ? $last : 1)}]
            lset copy $i [join [list $fig $corner [expr {100 * $ratio}] 100 $unit] ,]
        }
        set csv [file join $::rundir compare_$first.csv]
        write_file $csv "[join $copy \n]\n"
        lassign [compare_table $csv] status out
        assert {$status == 0} "compare_table failed:\n$out"
        assert {[regexp -line {^Ratio ucx_quatro_latch_1 / sg13g2_dlhq_1, delay: 0\.50 to 3\.00\.$} $out]} \
            "delay range wrong with $first first and $last last:\n$out"
    }
}
