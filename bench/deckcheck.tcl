#!/usr/bin/env tclsh
# Deck check: reads the ngspice decks the benches actually wrote and compares
# what they run with a specification file.
#   tclsh bench/deckcheck.tcl --spec F --runs "DIR ..." --out DIR
# Every *.cir under the run folders whose first line is `* ucrux-deck ...` is read.
# Per deck: the .lib line (kit file spec kit.mos_lib, section of the deck's corner),
# .temp, the Vsupply value, the stimulus levels (0 or the supply), one thread;
# logic decks: Q load and sample times; qcrit and confirm decks: pulse time
# constants, pulse start, charge (amplitude x (tau_fall - tau_rise)) against the
# deck's record, polarity, transient step, stop and largest step. Per bisection
# folder: first run at qcrit.qmax_fC, then either no further run (`none`) or
# exactly qcrit.steps runs starting at Qmax/2. Every bench found must have run at
# every corner of the spec. Last line: VERDICT deckcheck PASS|FAIL.
source [file join [file dirname [info script]] ngspice.tcl]

namespace eval deckcheck { variable bad {} }

proc deckcheck::same {a b} {
    if {![string is double -strict $a] || ![string is double -strict $b]} { return 0 }
    return [expr {abs($a - $b) <= 1e-6 * max(abs($a), abs($b)) + 1e-30}]
}

proc deckcheck::complain {deck corner msg} {
    variable bad
    lappend bad "$corner: [file tail [file dirname $deck]]/[file tail $deck]: $msg"
}

proc deckcheck::find_decks {dir} {
    set found {}
    foreach f [glob -nocomplain -directory $dir -types f *.cir] { lappend found $f }
    foreach d [glob -nocomplain -directory $dir -types d *] { lappend found {*}[find_decks $d] }
    return $found
}

# Numbers inside PWL( ... ): the values (every second number).
proc deckcheck::pwl_levels {line} {
    if {![regexp -nocase {PWL\(([^)]*)\)} $line -> body]} { return {} }
    set levels {}
    foreach {t v} [regexp -all -inline {\S+} $body] { lappend levels $v }
    return $levels
}

proc deckcheck::check_deck {deck} {
    set text [ucrux::ngspice::read_text $deck]
    set lines [split $text \n]
    if {![regexp {^\* ucrux-deck (.*)$} [lindex $lines 0] -> metatext]} { return "" }
    set meta [dict create]
    foreach kv [regexp -all -inline {\S+} $metatext] {
        if {![regexp {^([^=]+)=(.*)$} $kv -> k v]} { complain $deck ? "unreadable deck record '$kv'"; return "" }
        dict set meta $k $v
    }
    foreach k {bench corner} { if {![dict exists $meta $k]} { complain $deck ? "deck record has no $k"; return "" } }
    set bench [dict get $meta bench]; set corner [dict get $meta corner]
    if {$corner ni [ucrux::spec::get corners.names]} { complain $deck $corner "corner not in spec corners.names"; return "" }
    set c [ucrux::spec::corner $corner]
    set vdd [dict get $c vdd]

    # ---- the corner: model section, temperature, supply, one thread
    set libs [lsearch -all -inline -regexp $lines {^\.lib\s}]
    if {[llength $libs] != 1} { complain $deck $corner "[llength $libs] .lib lines, expected 1" } else {
        if {![regexp {^\.lib\s+"?([^"\s]+)"?\s+(\S+)\s*$} [lindex $libs 0] -> path section]} {
            complain $deck $corner "unreadable .lib line '[lindex $libs 0]'"
        } else {
            if {[file normalize $path] ne [file normalize [ucrux::ngspice::mos_lib]]} {
                complain $deck $corner "model library $path, spec kit.mos_lib gives [ucrux::ngspice::mos_lib]"
            }
            if {$section ne [dict get $c section]} {
                complain $deck $corner "model section $section, spec corners.$corner section [dict get $c section]"
            }
        }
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
    foreach l [lsearch -all -inline -regexp -nocase $lines {PWL\(}] {
        foreach v [pwl_levels $l] {
            if {![same $v 0] && ![same $v $vdd]} { complain $deck $corner "stimulus level $v is neither 0 nor the supply $vdd: '$l'" }
        }
    }
    set tran [lsearch -all -inline -regexp $lines {^tran\s}]
    if {[llength $tran] != 1} { complain $deck $corner "[llength $tran] tran lines, expected 1"; return [list $bench $corner $meta] }
    set tran [regexp -all -inline {\S+} [lindex $tran 0]]

    switch -- $bench {
        logic {
            set load [lsearch -all -inline -regexp $lines {^Cload\s}]
            if {[llength $load] != 1 || ![same [lindex $load 0 3] [expr {[ucrux::spec::get logic.load_fF] * 1e-15}]]} {
                complain $deck $corner "Q load '[join $load {; }]', spec logic.load_fF [ucrux::spec::get logic.load_fF]"
            }
            set i 0
            foreach l [lsearch -all -inline -regexp $lines {^meas tran q\d+ }] {
                set want [expr {($i * [ucrux::spec::get logic.step_ns] + [ucrux::spec::get logic.sample_ns]) * 1e-9}]
                if {![regexp {AT=(\S+)$} $l -> at] || ![same $at $want]} { complain $deck $corner "sample $i at '$l', spec gives $want s" }
                incr i
            }
            if {$i == 0 || ([dict exists $meta steps] && $i != [dict get $meta steps])} { complain $deck $corner "$i samples" }
        }
        qcrit - confirm {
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
                if {![same $t1 $tr] || ![same $t2 $tf]} {
                    complain $deck $corner "pulse time constants $t1/$t2 s, spec qcrit.tau_rise_ps/tau_fall_ps give $tr/$tf s"
                }
                # current into the struck node: a source flows from its first node to its second
                if {[string match -nocase "*[dict get $meta node]" $nn] && ![string match -nocase "*[dict get $meta node]" $np]} {
                    set into $i2
                } elseif {[string match -nocase "*[dict get $meta node]" $np]} { set into [expr {-$i2}] } else {
                    complain $deck $corner "pulse source '[lindex $src 0]' does not touch node [dict get $meta node]"; set into 0
                }
                set q [expr {abs($i2) * ($tf - $tr) * 1e15}]
                if {![dict exists $meta charge_fC] || !([same $q [dict get $meta charge_fC]] || ($q == 0 && [dict get $meta charge_fC] == 0))} {
                    complain $deck $corner "pulse charge $q fC, deck record says [dict get $meta charge_fC]"
                }
                if {[dict exists $meta polarity] && $into != 0} {
                    set pol [expr {$into > 0 ? "pos" : "neg"}]
                    if {$pol ne [dict get $meta polarity]} { complain $deck $corner "pulse polarity $pol, deck record says [dict get $meta polarity]" }
                    if {[dict get $meta stored] ne "-" && $pol ne [expr {[dict get $meta stored] == 0 ? "pos" : "neg"}]} {
                        complain $deck $corner "a $pol pulse on a node at [dict get $meta stored]"
                    }
                }
            }
            lassign $tran - step stop tstart tmax
            foreach {what got key scale} [list "print step" $step tran_step_ps 1e-12 "stop time" $stop t_judge_ns 1e-9 \
                                             "largest step" $tmax tran_max_ps 1e-12] {
                set want [expr {[ucrux::spec::get qcrit.$key] * $scale}]
                if {![same $got $want]} { complain $deck $corner "$what $got s, spec qcrit.$key gives $want s" }
            }
            if {$bench eq "confirm"} {
                set f [expr {[dict exists $meta factor] ? [dict get $meta factor] : "?"}]
                if {$f eq "qmax"} {
                    if {![same [dict get $meta charge_fC] [ucrux::spec::get qcrit.qmax_fC]]} {
                        complain $deck $corner "confirm at Qmax with [dict get $meta charge_fC] fC, spec qcrit.qmax_fC [ucrux::spec::get qcrit.qmax_fC]"
                    }
                } elseif {$f eq "0"} {
                    if {[dict get $meta charge_fC] != 0} { complain $deck $corner "baseline with charge [dict get $meta charge_fC] fC" }
                } elseif {[string is double -strict $f] && [lsearch -real [ucrux::spec::get qcrit.confirm] $f] >= 0} {
                    if {![dict exists $meta qcrit_fC] || ![same [dict get $meta charge_fC] [expr {$f * [dict get $meta qcrit_fC]}]]} {
                        complain $deck $corner "confirm charge is not $f x the reported critical charge"
                    }
                } else { complain $deck $corner "confirm factor '$f' is not one of spec qcrit.confirm" }
            }
        }
        default { complain $deck $corner "unknown bench '$bench'" }
    }
    return [list $bench $corner $meta]
}

# Bisection folders of the qcrit bench: first run at Qmax, then none or qcrit.steps runs.
proc deckcheck::check_bisection {dir runs corner} {
    set qmax [ucrux::spec::get qcrit.qmax_fC]
    set steps [ucrux::spec::get qcrit.steps]
    set byrun [dict create]
    foreach {run q} $runs { dict set byrun $run $q }
    set n [dict size $byrun]
    if {![dict exists $byrun 0] || ![same [dict get $byrun 0] $qmax]} {
        complain $dir/run00.cir $corner "first bisection run is not at Qmax (spec qcrit.qmax_fC $qmax)"
    }
    set result [string trim [ucrux::ngspice::read_text [file join $dir result.txt]]]
    if {$n == 1} {
        if {[lindex $result end] ne "none"} { complain $dir/result.txt $corner "one run only, but the result is '$result'" }
    } elseif {$n != $steps + 1} {
        complain $dir/run00.cir $corner "[expr {$n - 1}] bisection steps, spec qcrit.steps $steps"
    } elseif {![same [dict get $byrun 1] [expr {$qmax / 2.0}]]} {
        complain $dir/run01.cir $corner "first bisection step at [dict get $byrun 1] fC, not Qmax/2"
    }
}

ucrux::bench::main deckcheck {
    set o [ucrux::bench::options $argv {--spec REQUIRED --runs REQUIRED --out REQUIRED}]
    set specfile [ucrux::bench::input "spec file" [dict get $o spec]]
    ucrux::spec::load $specfile
    set decks {}
    foreach d [dict get $o runs] {
        if {![file isdirectory $d]} { error "run folder not found: $d" }
        lappend decks {*}[deckcheck::find_decks $d]
    }
    set out [ucrux::ngspice::make_rundir [dict get $o out]]
    set seen [dict create]; set folders [dict create]; set folder_corner [dict create]; set count 0
    foreach deck [lsort $decks] {
        set r [deckcheck::check_deck $deck]
        if {$r eq ""} { continue }
        incr count
        lassign $r bench corner meta
        dict incr seen "$bench $corner"
        if {$bench eq "qcrit" && [dict exists $meta run] && [string is integer -strict [dict get $meta run]]} {
            dict lappend folders [file dirname $deck] [dict get $meta run] [dict get $meta charge_fC]
            dict set folder_corner [file dirname $deck] $corner
        }
    }
    if {$count == 0} { error "no bench decks under [dict get $o runs]" }
    dict for {dir runs} $folders { deckcheck::check_bisection $dir $runs [dict get $folder_corner $dir] }
    set benches [lsort -unique [lmap k [dict keys $seen] {lindex $k 0}]]
    foreach b $benches {
        foreach c [ucrux::spec::get corners.names] {
            if {![dict exists $seen "$b $c"]} { lappend deckcheck::bad "$c: bench $b wrote no deck at corner $c" }
        }
    }
    set report {}
    dict for {k n} $seen { lappend report "$k: $n decks" }
    lappend report {*}$deckcheck::bad
    ucrux::ngspice::write_deck [file join $out deckcheck.txt] $report
    foreach l $report { puts $l }
    if {[llength $deckcheck::bad]} {
        error "[llength $deckcheck::bad] differences from $specfile: [join [lrange $deckcheck::bad 0 9] {; }]"
    }
    puts "VERDICT deckcheck PASS: $count decks of [join $benches ,] match $specfile at every corner"
    exit 0
}
