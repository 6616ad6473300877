#!/usr/bin/env tclsh
# Critical-charge bench: for each storage node and each stored state, the least
# charge of a double-exponential current pulse that flips the cell, at one corner.
#   tclsh bench/qcrit.tcl --netlist F --corner NAME --out DIR [--cell NAME] [--nodes "X1 .."] [--jobs 1|2]
# The deck and the bisection are ucrux::qcrit's (bench/qcrit_lib.tcl): one run at
# qcrit.qmax_fC, then qcrit.steps bisection steps over [0, Qmax]; the result is
# the least charge seen to upset, or `none`. Before them, one run per written D
# with no charge finds the stored states (and that no charge upsets nothing).
# Writes DIR/qcrit.csv and one subfolder per run group; nothing outside DIR.
# Last line: VERDICT qcrit PASS|FAIL.
source [file join [file dirname [info script]] qcrit_lib.tcl]

namespace eval qcrit {
    variable script [file normalize [info script]]
}

# Worker: bisection for one (node, stored state) in its own folder. Prints
# `ROW-RESULT node stored polarity corner qcrit_fC` as its last line.
proc qcrit::worker {o} {
    dict with o {}
    set pins [ucrux::spec::get $cell.pins]
    set nodes [ucrux::spec::get qcrit.nodes]
    set state [split $state ""]
    set stored [lindex $state [lsearch -exact $nodes $node]]
    set polarity [ucrux::qcrit_csv::polarity_of $stored]
    set dir [file normalize $out]
    ucrux::ngspice::prepare $dir
    set t [ucrux::qcrit::target qcrit $dir ../cell.spice $cell $pins $nodes $corner]
    set result [ucrux::qcrit::bisect $t $node $state $dval run [file join $dir runs.txt]]
    set f [open [file join $dir result.txt] w]; puts $f "$node $stored $polarity $corner $result"; close $f
    puts "ROW-RESULT $node $stored $polarity $corner $result"
}

# ---------------------------------------------------------------- main
proc qcrit::main {argv} {
    set o [ucrux::bench::options $argv {--netlist REQUIRED --corner REQUIRED --out REQUIRED --cell {}
        --nodes {} --jobs 2}]
    set cell [ucrux::bench::cell [dict get $o cell]]
    set corner [dict get $o corner]
    ucrux::spec::corner $corner
    set netlist [ucrux::bench::input "netlist" [dict get $o netlist]]
    set all [ucrux::spec::get qcrit.nodes]
    set pick [expr {[dict get $o nodes] eq "" ? $all : [dict get $o nodes]}]
    foreach n $pick { if {$n ni $all} { error "--nodes: '$n' is not a storage node (spec qcrit.nodes: $all)" } }
    set jobs [dict get $o jobs]
    if {$jobs ni {1 2}} { error "--jobs must be 1 or 2 (at most 2 ngspice runs at a time)" }
    ucrux::qcrit::params
    set pins [ucrux::spec::get $cell.pins]
    ucrux::ngspice::check_netlist $netlist $cell $pins $all
    ucrux::kit::tool ngspice
    ucrux::ngspice::corner_lines $corner

    set out [ucrux::ngspice::make_rundir [dict get $o out]]
    ucrux::ngspice::copy_netlist $netlist [file join $out cell.spice] $cell $pins $all

    # Baselines: the state each written D leaves, with no charge (also: no upset at 0).
    set states [dict create]
    foreach dval {0 1} {
        set dir [file join $out baseline_d$dval]
        file mkdir $dir
        ucrux::ngspice::prepare $dir
        set t [ucrux::qcrit::target qcrit $dir ../cell.spice $cell $pins $all $corner]
        lassign [ucrux::qcrit::strike $t run00 $dval [lindex $all 0] - pos 0 baseline] pre post volts
        set s [join $pre ""]
        # a stored state: the same-value pairs equal, the two pairs opposite
        set ok [expr {"X" ni $pre}]
        foreach pair [ucrux::spec::get spacing.same_value_pairs] {
            lassign $pair a b
            if {[lindex $pre [lsearch $all $a]] ne [lindex $pre [lsearch $all $b]]} { set ok 0 }
        }
        if {$ok && [llength [lsort -unique $pre]] != 2} { set ok 0 }
        if {!$ok} { error "$corner: writing D=$dval leaves nodes [join $all {}] at [join $pre {}], not a stored state ($volts)" }
        if {$post ne $pre} { error "$corner: with D=$dval and no charge the nodes moved from [join $pre {}] to [join $post {}] ($volts)" }
        if {[dict exists $states $s]} { error "$corner: D=0 and D=1 leave the same state [join $all {}]=$s (the write does not reach the core)" }
        dict set states $s $dval
        puts "baseline $corner D=$dval: [join $all {}]=$s"
    }

    # One worker process per (node, stored state), at most $jobs at a time.
    set tasks {}
    foreach node $pick {
        dict for {s dval} $states {
            set dir [file join $out ${node}_[lindex [split $s ""] [lsearch $all $node]]]
            file mkdir $dir
            lappend tasks [list $node,$s [list [info nameofexecutable] $::qcrit::script --worker 1 --cell $cell \
                                              --corner $corner --node $node --state $s --dval $dval --out $dir]]
        }
    }
    set results {}; set failures {}
    foreach w [ucrux::bench::workers $tasks $jobs] {
        lassign $w tag ok text
        if {$ok && [regexp {^ROW-RESULT (.*)$} [ucrux::bench::reason $text] -> r]} {
            lappend results $r
        } else {
            lappend failures "[lindex [split $tag ,] 0]: [ucrux::bench::reason $text]"
        }
    }
    if {[llength $failures]} { error [join $failures "; "] }
    set rows {}
    foreach line $results {
        lassign $line node stored pol c q
        lappend rows [dict create node $node stored $stored polarity $pol corner $c qcrit $q]
        puts "row $node $stored $pol $c $q"
    }
    set csv [file join $out qcrit.csv]
    ucrux::qcrit_csv::write $csv $rows
    # read back through the strict reader: what is written must be readable
    set rows [ucrux::qcrit_csv::read $csv]
    set w [ucrux::qcrit_csv::worst $rows $corner]
    set worst [expr {[dict get $w qcrit] eq "none" ? "none" : "[dict get $w qcrit] fC"}]
    puts "VERDICT qcrit PASS $corner: [llength $rows] rows in $csv, least critical charge $worst"
}

if {[lindex $argv 0] eq "--worker"} {
    ucrux::bench::main qcrit {
        qcrit::worker [ucrux::bench::options $argv {--worker REQUIRED --cell REQUIRED --corner REQUIRED
            --node REQUIRED --state REQUIRED --dval REQUIRED --out REQUIRED}]
    }
} else {
    ucrux::bench::main qcrit { qcrit::main $argv }
}
