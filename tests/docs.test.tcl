# Docs print from the committed code and reports; these cases keep them in step.

# Text between `<!-- NAME begin -->` and `<!-- NAME end -->` in FILE.
proc marked_block {file name} {
    set text [read_file $file]
    if {![regexp "<!-- $name begin -->\n(.*?)\n<!-- $name end -->" $text -> block]} {
        fail "$file has no block $name"
    }
    return $block
}

case docs_readme_qcrit_table_is_the_report {
    lassign [run tclsh [file join $::root tools qcrit_table.tcl] \
                 [file join $::root reports ucx_quatro_latch_1 qcrit.csv]] status out
    assert {$status == 0} "qcrit_table failed:\n$out"
    set block [marked_block [file join $::root README.md] qcrit-table]
    assert {[string trim $block] eq [string trim $out]} "README table differs from the print of the committed report"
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
