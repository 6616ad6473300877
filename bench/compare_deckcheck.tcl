#!/usr/bin/env tclsh
# Deck check of the comparison gate: reads the ngspice decks bench/compare.tcl
# actually wrote and compares what they run with a specification file.
#   tclsh bench/compare_deckcheck.tcl --spec F --runs DIR --out DIR [--corners "typical slow"]
# Every *.cir under DIR whose first line is `* ucrux-deck bench=compare...` is read.
# Per deck: the .lib line (spec kit.mos_lib, the section of the deck's corner),
# .temp, the Vsupply value, one thread, stimulus levels (0 or the supply); delay
# and energy decks: Q load (logic.load_fF), input edges (logic.edge_ps), largest
# step (compare.tran_max_ps); leakage decks: the DC sweep of GATE from the supply
# to 0 in compare.leak_sweep_steps steps; critical-charge decks: pulse start and
# time constants (qcrit.*), charge and polarity against the deck's record, print
# step, stop time and largest step. Per bisection (node, written D): the first run
# at qcrit.qmax_fC, then no further run or exactly qcrit.steps runs starting at
# Qmax/2. Every corner asked for (default: all of the spec) must have decks.
# Writes only DIR (--out). Last line: VERDICT compare_deckcheck PASS|FAIL.
source [file join [file dirname [info script]] compare_lib.tcl]

namespace eval cdc { variable bad {} }

proc cdc::same {a b} {
    if {![string is double -strict $a] || ![string is double -strict $b]} { return 0 }
    return [expr {abs($a - $b) <= 1e-6 * max(abs($a), abs($b)) + 1e-30}]
}

proc cdc::complain {deck corner msg} {
    variable bad
    lappend bad "$corner: [file tail [file dirname $deck]]/[file tail $deck]: $msg"
}

# Checks one deck; returns {bench corner meta} or "" if it is not a comparison deck.
proc cdc::check {deck} {
    set lines [split [ucrux::ngspice::read_text $deck] \n]
    if {![regexp {^\* ucrux-deck (.*)$} [lindex $lines 0] -> record]} { return "" }
    set meta [dict create]
    foreach kv [regexp -all -inline {\S+} $record] {
        if {![regexp {^([^=]+)=(.*)$} $kv -> k v]} { complain $deck ? "unreadable deck record '$kv'"; return "" }
        dict set meta $k $v
    }
    if {![dict exists $meta bench] || [dict get $meta bench] ni {compare compare-qcrit}} { return "" }
    set bench [dict get $meta bench]
    if {![dict exists $meta corner] || [dict get $meta corner] ni [ucrux::spec::get corners.names]} {
        complain $deck ? "deck record has no spec corner"; return ""
    }
    set corner [dict get $meta corner]
    set c [ucrux::spec::corner $corner]
    set vdd [dict get $c vdd]
    # ---- the corner
    set libs [lsearch -all -inline -regexp $lines {^\.lib\s}]
    if {[llength $libs] != 1 || ![regexp {^\.lib\s+"?([^"\s]+)"?\s+(\S+)\s*$} [lindex $libs 0] -> path section]} {
        complain $deck $corner "not one readable .lib line: '[join $libs {; }]'"
    } else {
        if {[file normalize $path] ne [file normalize [ucrux::ngspice::mos_lib]]} { complain $deck $corner "model library $path, spec kit.mos_lib gives [ucrux::ngspice::mos_lib]" }
        if {$section ne [dict get $c section]} { complain $deck $corner "model section $section, spec corners.$corner section [dict get $c section]" }
    }
    set temps [lsearch -all -inline -regexp $lines {^\.temp\s}]
    if {[llength $temps] != 1 || ![same [lindex $temps 0 1] [dict get $c temp]]} {
        complain $deck $corner "temperature '[join $temps {; }]', spec corners.$corner temp [dict get $c temp]"
    }
    set sup [lsearch -all -inline -regexp $lines {^Vsupply\s}]
    if {[llength $sup] != 1 || ![regexp {^Vsupply\s+VDD\s+0\s+DC\s+(\S+)\s*$} [lindex $sup 0] -> v] || ![same $v $vdd]} {
        complain $deck $corner "supply '[join $sup {; }]', spec corners.$corner vdd $vdd"
    }
    if {[lsearch -exact $lines "set num_threads=1"] < 0} { complain $deck $corner "no 'set num_threads=1'" }
    # ---- stimulus levels and edges
    set edge [expr {[ucrux::spec::get logic.edge_ps] * 1e-12}]
    foreach l [lsearch -all -inline -regexp $lines {^V(D|GATE)\s}] {
        if {[regexp {DC\s+(\S+)\s*$} $l -> v]} { set pts [list 0 $v] } elseif {[regexp {PWL\(([^)]*)\)} $l -> body]} {
            set pts [regexp -all -inline {\S+} $body]
        } else { complain $deck $corner "unreadable stimulus '$l'"; continue }
        foreach {t v} $pts {
            if {![same $v 0] && ![same $v $vdd]} { complain $deck $corner "stimulus level $v is neither 0 nor the supply $vdd: '$l'" }
        }
        # each change of level takes one edge time
        for {set i 2} {$i < [llength $pts]} {incr i 2} {
            set t0 [lindex $pts [expr {$i - 2}]]; set v0 [lindex $pts [expr {$i - 1}]]
            set t1 [lindex $pts $i]; set v1 [lindex $pts [expr {$i + 1}]]
            if {![same $v0 $v1] && ![same [expr {$t1 - $t0}] $edge]} { complain $deck $corner "an edge of [expr {$t1 - $t0}] s, spec logic.edge_ps gives $edge s: '$l'" }
        }
    }
    set tran [lsearch -all -inline -regexp $lines {^tran\s}]
    set dc [lsearch -all -inline -regexp $lines {^dc\s}]
    if {$bench eq "compare" && [llength $dc]} {
        # leakage: DC sweep of GATE from the supply to 0
        set steps [ucrux::compare::value compare.leak_sweep_steps]
        if {[llength $dc] != 1 || [llength $tran] || ![regexp {^dc\s+VGATE\s+(\S+)\s+(\S+)\s+(\S+)\s*$} [lindex $dc 0] -> from to by]
            || ![same $from $vdd] || $to != 0 || ![same $by [expr {-$vdd / $steps}]]} {
            complain $deck $corner "leakage sweep '[join $dc {; }]', expected dc VGATE $vdd 0 in $steps steps"
        }
        return [list $bench $corner $meta]
    }
    if {[llength $tran] != 1} { complain $deck $corner "[llength $tran] tran lines, expected 1"; return [list $bench $corner $meta] }
    lassign [regexp -all -inline {\S+} [lindex $tran 0]] - step stop tstart tmax
    if {$bench eq "compare"} {
        set load [lsearch -all -inline -regexp $lines {^Cload\s}]
        if {[llength $load] != 1 || ![same [lindex $load 0 3] [expr {[ucrux::spec::get logic.load_fF] * 1e-15}]]} {
            complain $deck $corner "Q load '[join $load {; }]', spec logic.load_fF [ucrux::spec::get logic.load_fF]"
        }
        set want [expr {[ucrux::compare::value compare.tran_max_ps] * 1e-12}]
        if {![same $step $want] || ![same $tmax $want]} { complain $deck $corner "print/largest step $step/$tmax s, compare.tran_max_ps gives $want s" }
        return [list $bench $corner $meta]
    }
    # ---- critical charge of the kit cell
    set tr [expr {[ucrux::spec::get qcrit.tau_rise_ps] * 1e-12}]
    set tf [expr {[ucrux::spec::get qcrit.tau_fall_ps] * 1e-12}]
    set td [expr {[ucrux::spec::get qcrit.t_pulse_ns] * 1e-9}]
    set src [lsearch -all -inline -regexp -nocase $lines {^I\S*\s+\S+\s+\S+\s+EXP\(}]
    if {[llength $src] != 1 || ![regexp -nocase {^I\S*\s+(\S+)\s+(\S+)\s+EXP\(\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*\)} \
             [lindex $src 0] -> np nn i1 i2 td1 t1 td2 t2]} {
        complain $deck $corner "no single readable EXP current source"
    } else {
        if {![same $i1 0]} { complain $deck $corner "pulse does not start from 0" }
        if {![same $td1 $td] || ![same $td2 $td]} { complain $deck $corner "pulse start $td1/$td2 s, spec qcrit.t_pulse_ns gives $td s" }
        if {![same $t1 $tr] || ![same $t2 $tf]} { complain $deck $corner "pulse time constants $t1/$t2 s, spec qcrit.tau_rise_ps/tau_fall_ps give $tr/$tf s" }
        set node [dict get $meta node]
        # a source's current flows from its first node through it to its second
        if {$nn eq $node && $np ne $node} { set into $i2 } elseif {$np eq $node} { set into [expr {-$i2}] } else {
            complain $deck $corner "pulse source does not touch node $node"; set into 0
        }
        set q [expr {abs($i2) * ($tf - $tr) * 1e15}]
        if {![same $q [dict get $meta charge_fC]]} { complain $deck $corner "pulse charge $q fC, deck record says [dict get $meta charge_fC]" }
        set pol [expr {$into > 0 ? "pos" : "neg"}]
        if {$pol ne [dict get $meta polarity]} { complain $deck $corner "pulse polarity $pol, deck record says [dict get $meta polarity]" }
    }
    foreach {what got key scale} [list "print step" $step tran_step_ps 1e-12 "stop time" $stop t_judge_ns 1e-9 "largest step" $tmax tran_max_ps 1e-12] {
        set want [expr {[ucrux::spec::get qcrit.$key] * $scale}]
        if {![same $got $want]} { complain $deck $corner "$what $got s, spec qcrit.$key gives $want s" }
    }
    return [list $bench $corner $meta]
}

ucrux::bench::main compare_deckcheck {
    set o [ucrux::bench::options $argv {--spec REQUIRED --runs REQUIRED --out REQUIRED --corners {}}]
    ucrux::spec::load [ucrux::bench::input "spec file" [dict get $o spec]]
    set corners [ucrux::compare::parse_corners [dict get $o corners]]
    set runs [dict get $o runs]
    if {![file isdirectory $runs]} { error "run folder not found: $runs" }
    set decks {}
    foreach d [concat [list $runs] [glob -nocomplain -directory $runs -types d *]] {
        lappend decks {*}[glob -nocomplain -directory $d -types f *.cir]
    }
    set out [ucrux::ngspice::make_rundir [dict get $o out]]
    set seen [dict create]; set chains [dict create]; set count 0
    foreach deck [lsort $decks] {
        set r [cdc::check $deck]
        if {$r eq ""} { continue }
        incr count
        lassign $r bench corner meta
        dict incr seen $corner
        if {$bench eq "compare-qcrit"} {
            if {![regexp {_run(\d+)\.cir$} $deck -> run]} { cdc::complain $deck $corner "no run number in the deck name"; continue }
            dict lappend chains "$corner [dict get $meta node] [dict get $meta d]" [scan $run %d] [dict get $meta charge_fC]
        }
    }
    # each bisection: first run at Qmax, then none or qcrit.steps runs from Qmax/2
    set qmax [ucrux::spec::get qcrit.qmax_fC]; set steps [ucrux::spec::get qcrit.steps]
    dict for {chain runs} $chains {
        set byrun [dict create]
        foreach {k q} $runs { dict set byrun $k $q }
        set n [dict size $byrun]
        if {![dict exists $byrun 0] || ![cdc::same [dict get $byrun 0] $qmax]} {
            cdc::complain $runs/$chain [lindex $chain 0] "bisection $chain: first run not at Qmax (spec qcrit.qmax_fC $qmax)"
        } elseif {$n != 1 && $n != $steps + 1} {
            cdc::complain $runs/$chain [lindex $chain 0] "bisection $chain: [expr {$n - 1}] steps, spec qcrit.steps $steps"
        } elseif {$n > 1 && ![cdc::same [dict get $byrun 1] [expr {$qmax / 2.0}]]} {
            cdc::complain $runs/$chain [lindex $chain 0] "bisection $chain: first step at [dict get $byrun 1] fC, not Qmax/2"
        }
    }
    foreach c $corners { if {![dict exists $seen $c]} { cdc::complain $runs $c "no comparison deck ran at this corner" } }
    set report [file join $out deckcheck.txt]
    set f [open $report w]; puts $f [join $cdc::bad \n]; close $f
    if {!$count} { error "no comparison decks under $runs" }
    if {[llength $cdc::bad]} { error "[llength $cdc::bad] differences from the spec: [join [lrange $cdc::bad 0 9] {; }][expr {[llength $cdc::bad] > 10 ? { ...} : {}}]" }
    puts "VERDICT compare_deckcheck PASS $count decks at [join [dict keys $seen] {, }] match the spec"
}
