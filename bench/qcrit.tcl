#!/usr/bin/env tclsh
# Critical-charge bench: for each storage node and each stored state, the least
# charge of a double-exponential current pulse that flips the cell, at one corner.
#   tclsh bench/qcrit.tcl --netlist F --corner NAME --out DIR [--cell NAME] [--nodes "X1 .."] [--jobs 1|2]
# Each run: D is written with GATE high, GATE falls at qcrit.t_hold_ns, D turns to
# the opposite value at qcrit.t_flip_d_ns (latch holding, D opposite), the pulse
# starts at qcrit.t_pulse_ns. The four storage nodes are read before the pulse
# (halfway between the end of D's edge and the pulse start: the state the latch
# holds against the opposite D) and at qcrit.t_judge_ns (qcrit.level_frac). All four in the opposite state is an
# upset, all four in the original state is none; anything else is undecided and
# fails. A node at 0 takes a positive pulse (current into the node), a node at 1 a
# negative one. One run at qcrit.qmax_fC, then qcrit.steps bisection steps over
# [0, Qmax]; the result is the least charge seen to upset, or `none`.
# Writes DIR/qcrit.csv and one subfolder per run group; nothing outside DIR.
# Last line: VERDICT qcrit PASS|FAIL.
source [file join [file dirname [info script]] ngspice.tcl]
source [file join [file dirname [info script]] results.tcl]

namespace eval qcrit {
    variable script [file normalize [info script]]
}

# Spec values of the bench, in seconds and coulombs; errors if inconsistent.
proc qcrit::params {} {
    set p [dict create]
    foreach {k key scale} {tr tau_rise_ps 1e-12 tf tau_fall_ps 1e-12 qmax qmax_fC 1e-15
                           hold t_hold_ns 1e-9 flip t_flip_d_ns 1e-9 pulse t_pulse_ns 1e-9
                           judge t_judge_ns 1e-9 step tran_step_ps 1e-12 tmax tran_max_ps 1e-12} {
        dict set p $k [expr {[ucrux::spec::get qcrit.$key] * $scale}]
    }
    dict set p steps [ucrux::spec::get qcrit.steps]
    dict set p fracs [ucrux::spec::get qcrit.level_frac]
    # the stimulus edges share the logic bench's input slew
    dict set p edge [expr {[ucrux::spec::get logic.edge_ps] * 1e-12}]
    dict with p {
        if {!(0 < $tr && $tr < $tf)} { error "spec qcrit.tau_*: need 0 < tau_rise < tau_fall" }
        if {!($qmax > 0)} { error "spec qcrit.qmax_fC must be positive" }
        if {![string is integer -strict $steps] || $steps < 1} { error "spec qcrit.steps must be a positive integer" }
        if {!(0 < $hold && $hold + $edge < $flip && $flip + $edge < $pulse && $pulse < $judge)} {
            error "spec qcrit.t_*: need 0 < t_hold < t_flip_d < t_pulse < t_judge, edges included"
        }
    }
    return $p
}

# Deck text of one run: cell storing D=DVAL, pulse of CHARGE (C, >= 0) on NODE
# with POLARITY. META is the deck's first-line record.
proc qcrit::deck {p corner cell pins nodes dval node polarity charge meta} {
    set vdd [ucrux::ngspice::vdd $corner]
    set d0 [expr {$dval * $vdd}]; set d1 [expr {(1 - $dval) * $vdd}]
    dict with p {}
    # a node at 0 takes current into it (positive), a node at 1 current out of it
    set sign [expr {$polarity eq "pos" ? 1 : -1}]
    set i0 [expr {$sign * $charge / ($tf - $tr)}]
    set lines [list "* ucrux-deck bench=qcrit corner=$corner $meta" {*}[ucrux::ngspice::corner_lines $corner] \
        ".include ../cell.spice" \
        "VD D 0 [ucrux::ngspice::pwl [list [list 0 $d0] [list $flip $d0] [list [expr {$flip + $edge}] $d1]]]" \
        "VGATE GATE 0 [ucrux::ngspice::pwl [list [list 0 $vdd] [list $hold $vdd] [list [expr {$hold + $edge}] 0]]]" \
        "Xdut [join $pins { }] [join $nodes { }] $cell" \
        "Iinj 0 $node EXP(0 [ucrux::ngspice::num $i0] [ucrux::ngspice::num $pulse] [ucrux::ngspice::num $tr] [ucrux::ngspice::num $pulse] [ucrux::ngspice::num $tf])" \
        {*}[ucrux::ngspice::control_head] \
        "tran [ucrux::ngspice::num $step] [ucrux::ngspice::num $judge] 0 [ucrux::ngspice::num $tmax]"]
    set names {}
    set t_pre [expr {($flip + $edge + $pulse) / 2.0}]
    foreach n $nodes {
        set v [string tolower $n]
        lappend lines "meas tran pre_$v FIND v($v) AT=[ucrux::ngspice::num $t_pre]" \
                      "meas tran post_$v FIND v($v) AT=[ucrux::ngspice::num $judge]"
        lappend names pre_$v post_$v
    }
    return [list [concat $lines [ucrux::ngspice::control_tail $names]] $names]
}

# Runs one deck in DIR as NAME; returns {pre post}: the node levels (lists in the
# order of NODES) before the pulse and at the judge time.
proc qcrit::run_one {dir name p corner cell pins nodes dval node polarity charge meta} {
    lassign [deck $p $corner $cell $pins $nodes $dval $node $polarity $charge $meta] lines names
    ucrux::ngspice::write_deck [file join $dir $name.cir] $lines
    set values [ucrux::ngspice::read_results [ucrux::ngspice::run $dir $name.cir] $names]
    set vdd [ucrux::ngspice::vdd $corner]
    set pre {}; set post {}; set volts {}
    foreach n $nodes {
        set v [string tolower $n]
        lappend pre [ucrux::ngspice::level [dict get $values pre_$v] $vdd [dict get $p fracs]]
        lappend post [ucrux::ngspice::level [dict get $values post_$v] $vdd [dict get $p fracs]]
        lappend volts "$n [dict get $values pre_$v]->[dict get $values post_$v]"
    }
    return [list $pre $post [join $volts {, }]]
}

# The complement of a list of 0/1 levels.
proc qcrit::flip {levels} { lmap l $levels { expr {1 - $l} } }

# Worker: bisection for one (node, stored state) in its own folder. Prints
# `ROW-RESULT node stored polarity corner qcrit_fC` as its last line.
proc qcrit::worker {o} {
    set p [params]
    dict with o {}
    set pins [ucrux::spec::get $cell.pins]
    set nodes [ucrux::spec::get qcrit.nodes]
    set state [split $state ""]
    set idx [lsearch -exact $nodes $node]
    set stored [lindex $state $idx]
    set polarity [ucrux::qcrit_csv::polarity_of $stored]
    set dir [file normalize $out]
    ucrux::ngspice::prepare $dir
    set log [open [file join $dir runs.txt] w]
    puts $log "run charge_fC upset node_volts(pre->post)"
    set qmax [dict get $p qmax]
    set lo 0.0; set hi $qmax; set upset_at_max 0
    for {set k 0} {$k <= [dict get $p steps]} {incr k} {
        set q [expr {$k == 0 ? $qmax : ($lo + $hi) / 2.0}]
        set name [format run%02d $k]
        set meta "cell=$cell node=$node stored=$stored polarity=$polarity d=$dval run=$k charge_fC=[ucrux::ngspice::num [expr {$q * 1e15}]]"
        lassign [run_one $dir $name $p $corner $cell $pins $nodes $dval $node $polarity $q $meta] pre post volts
        if {$pre ne $state} {
            error "$corner $node $polarity $name: nodes [join $nodes {}] before the pulse read [join $pre {}], expected the stored state [join $state {}] ($volts)"
        }
        if {$post eq $state} { set up 0 } elseif {$post eq [flip $state]} { set up 1 } else {
            error "$corner $node $polarity $name ([ucrux::ngspice::num [expr {$q*1e15}]] fC): undecided, nodes [join $nodes {}] read [join $post {}] at the judge time ($volts)"
        }
        puts $log "$name [ucrux::ngspice::num [expr {$q * 1e15}]] $up $volts"
        if {$k == 0} {
            if {!$up} { break }
            set upset_at_max 1
            continue
        }
        if {$up} { set hi $q } else { set lo $q }
    }
    close $log
    set result [expr {$upset_at_max ? [format %.3f [expr {$hi * 1e15}]] : "none"}]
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
    set p [params]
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
        set meta "cell=$cell node=[lindex $all 0] stored=- polarity=pos d=$dval run=baseline charge_fC=0"
        lassign [run_one $dir run00 $p $corner $cell $pins $all $dval [lindex $all 0] pos 0 $meta] pre post volts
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
    set queue {}
    foreach node $pick {
        dict for {s dval} $states {
            lappend queue [list $node $s $dval]
        }
    }
    set ::qcrit::running 0; set ::qcrit::results {}; set ::qcrit::failures {}
    while {[llength $queue] || $::qcrit::running} {
        while {[llength $queue] && $::qcrit::running < $jobs} {
            lassign [lindex $queue 0] node s dval
            set queue [lrange $queue 1 end]
            set dir [file join $out ${node}_[lindex [split $s ""] [lsearch $all $node]]]
            file mkdir $dir
            set cmd [list [info nameofexecutable] $::qcrit::script --worker 1 --cell $cell --corner $corner \
                         --node $node --state $s --dval $dval --out $dir]
            set chan [open |[concat $cmd [list 2>@1]] r]
            fconfigure $chan -blocking 0
            set ::qcrit::buf($chan) ""
            fileevent $chan readable [list qcrit::collect $chan $node]
            incr ::qcrit::running
        }
        vwait ::qcrit::running
    }
    if {[llength $::qcrit::failures]} { error [join $::qcrit::failures "; "] }
    set rows {}
    foreach line $::qcrit::results {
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

proc qcrit::collect {chan node} {
    append ::qcrit::buf($chan) [read $chan]
    if {![eof $chan]} { return }
    fconfigure $chan -blocking 1
    set ok [expr {![catch {close $chan}]}]
    set text $::qcrit::buf($chan); unset ::qcrit::buf($chan)
    set last [lindex [split [string trimright $text] \n] end]
    if {$ok && [regexp {^ROW-RESULT (.*)$} $last -> r]} {
        lappend ::qcrit::results $r
    } else {
        regsub {^VERDICT \S+ FAIL: } $last {} last
        lappend ::qcrit::failures "$node: $last"
    }
    incr ::qcrit::running -1
}

if {[lindex $argv 0] eq "--worker"} {
    ucrux::bench::main qcrit {
        qcrit::worker [ucrux::bench::options $argv {--worker REQUIRED --cell REQUIRED --corner REQUIRED
            --node REQUIRED --state REQUIRED --dval REQUIRED --out REQUIRED}]
    }
} else {
    ucrux::bench::main qcrit { qcrit::main $argv }
}
