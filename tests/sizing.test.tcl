# The sizing sweep (bench/sizing.tcl): its grid check, its strict reader of
# reports/ucx_quatro_latch_1/sizing.csv, its choice rule, and the committed
# report's choice against the spec. No case runs ngspice.

proc sizing_tool {} { return [file join $::root bench sizing.tcl] }
proc sizing_csv {} { return [file join $::root reports ucx_quatro_latch_1 sizing.csv] }
proc sizing_load {} { uplevel #0 [list source [sizing_tool]] }

# A grid of one point: every group at the widths given (group -> width), the rest
# at sizes inside the kit's limits.
proc sizing_grid {args} {
    set w [dict merge {core_p 0.22 core_n 0.50 write 0.45 inv_n 0.50 inv_p 0.75} $args]
    set g {}
    dict for {k v} $w { lappend g [list $k] [list $v] }
    return $g
}

# The tool refuses a width just below the kit minimum and writes nothing.
case sizing_width_below_kit_min {
    set out [file join $::rundir out]
    expect_fail {below the kit minimum 0.15 um} [info nameofexecutable] [sizing_tool] \
        --netlist [file join $::rundir none.spice] --out $out --grid [sizing_grid core_p 0.145]
    assert {![file exists $out]} "the refused run made its run folder"
}

# Widths on each side of each limit: the kit minimum, the single-finger NMOS and
# PMOS maxima, the kit grid.
case sizing_width_limits {
    sizing_load
    foreach {g w ok} {core_p 0.15 1  core_p 0.145 0  core_n 0.60 1  core_n 0.605 0
                      core_p 0.80 1  core_p 0.805 0  write 0.60 1  write 0.65 0  core_n 0.302 0} {
        set bad [catch {sizing::points [sizing_grid $g $w]} msg]
        if {$ok} { assert {!$bad} "$g=$w refused: $msg" } else { assert {$bad} "$g=$w accepted" }
    }
}

# The committed report reads back, and its chosen point is the spec's proposal.
case sizing_report_choice_is_spec {
    sizing_load
    set rows [sizing::read_csv [sizing_csv]]
    lassign [sizing::choose $rows] best writes
    set want [ucrux::spec::get ucx_quatro_latch_1.sizing_choice]
    foreach pair [sizing::widths $rows $best] {
        lassign $pair g w
        assert {[dict exists $want $g] && abs([dict get $want $g] - $w) < 1e-9} \
            "chosen $best has $g=$w; spec ucx_quatro_latch_1.sizing_choice says [expr {[dict exists $want $g] ? [dict get $want $g] : {nothing}}]"
    }
    assert {[dict size $want] == [llength [sizing::widths $rows $best]]} "spec sizing_choice names other groups: $want"
    # The cell is drawn at the chosen sizes, but for the groups the spec overrides
    # (measured on the extracted netlist): every device of a swept group has its W.
    set devices [ucrux::spec::get ucx_quatro_latch_1.devices]
    set groups [ucrux::spec::get sizing.groups]
    set drawn [dict merge $want [ucrux::spec::get ucx_quatro_latch_1.sizing_override]]
    dict for {g w} $drawn {
        foreach dev [dict get $groups $g] {
            assert {abs([lindex [dict get $devices $dev] 4] - $w) < 1e-9} "device $dev of group $g has W [lindex [dict get $devices $dev] 4], the chosen point $w"
        }
    }
}

# Garbled copies of the committed report: each must be refused.
case sizing_report_garbled {
    sizing_load
    set text [read_file [sizing_csv]]
    set lines [split [string trimright $text \n] \n]
    set p01 [lsearch -regexp $lines {^p01,}]
    set l [lindex $lines $p01]
    set f [split $l ,]
    # {what regexp-of-error new-lines}
    set variants [list \
        header {header is} [lreplace $lines 0 0 [string map {writes write} [lindex $lines 0]]] \
        writes_word {writes 'maybe'} [lreplace $lines $p01 $p01 [join [lreplace $f 7 7 maybe] ,]] \
        width_below_min {below the kit minimum} [lreplace $lines $p01 $p01 [join [lreplace $f 2 2 0.1] ,]] \
        figure_text {is not a positive number} [lreplace $lines $p01 $p01 [join [lreplace $f 8 8 x] ,]] \
        ratio_off {its figures give} [lreplace $lines $p01 $p01 [join [lreplace $f 13 13 0.01] ,]] \
        corner_missing {has corners} [lreplace $lines $p01 $p01] \
        row_twice {appears twice} [linsert $lines $p01 $l] \
        short_row {expected 17 fields} [lreplace $lines $p01 $p01 [join [lrange $f 0 end-1] ,]]]
    foreach {what re new} $variants {
        set path [file join $::rundir $what.csv]
        write_file $path "[join $new \n]\n"
        set bad [catch {sizing::read_csv $path} msg]
        assert {$bad} "$what: garbled report was read"
        assert {[regexp -- $re $msg]} "$what: refused, but not for the stated reason /$re/: $msg"
    }
    write_file [file join $::rundir truncated.csv] [string range $text 0 end-5]
    assert {[catch {sizing::read_csv [file join $::rundir truncated.csv]}]} "a truncated report was read"
}

# The choice rule on unequal inputs, in both orders: more targets met wins over a
# greater critical charge; at equal targets the greater least critical charge
# (least over corners) wins; a point failing a write at one corner is never chosen.
case sizing_choice_rule {
    sizing_load
    proc row {p c writes met q e} {
        return [dict create point $p corner $c writes $writes targets_met $met qcrit_fC $q energy_ratio $e]
    }
    foreach order {0 1} {
        set a [list [row p01 typical margin 2 30 1.5] [row p01 slow margin 2 20 1.5]]
        set b [list [row p02 typical margin 2 25 1.5] [row p02 slow margin 2 22 1.5]]
        set rows [expr {$order ? [concat $b $a] : [concat $a $b]}]
        assert {[lindex [sizing::choose $rows] 0] eq "p02"} "greatest least qcrit (order $order): [sizing::choose $rows]"
        set c [list [row p03 typical margin 3 10 1.9] [row p03 slow margin 3 10 1.9]]
        set rows [expr {$order ? [concat $c $a] : [concat $a $c]}]
        assert {[lindex [sizing::choose $rows] 0] eq "p03"} "most targets (order $order): [sizing::choose $rows]"
        set d [list [row p04 typical margin 3 40 1.0] [row p04 slow fail - - -]]
        set rows [expr {$order ? [concat $d $a] : [concat $a $d]}]
        assert {[lindex [sizing::choose $rows] 0] eq "p01"} "failed write chosen (order $order): [sizing::choose $rows]"
        set m [list [row p05 typical pass 3 40 1.0] [row p05 slow pass 3 40 1.0]]
        set rows [expr {$order ? [concat $m $a] : [concat $a $m]}]
        assert {[lindex [sizing::choose $rows] 0] eq "p01"} "margin must rank first (order $order): [sizing::choose $rows]"
    }
}
