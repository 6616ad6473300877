# ucrux::qcrit_csv -- the critical-charge table: columns
#   node,stored_value,polarity,corner,qcrit_fC
# stored_value is the value of the struck node before the pulse (0/1); polarity
# follows it (a node at 0 takes a positive pulse, a node at 1 a negative one);
# qcrit_fC is the least charge seen to upset the cell, or `none` for no upset up
# to spec qcrit.qmax_fC. The reader is strict: any line it cannot read fails.
source [file join [file dirname [info script]] .. lib ucrux spec.tcl]
namespace eval ucrux::qcrit_csv {
    variable header node,stored_value,polarity,corner,qcrit_fC
}

proc ucrux::qcrit_csv::polarity_of {stored} { return [expr {$stored == 0 ? "pos" : "neg"}] }

# Reads PATH; returns a list of dicts {node stored polarity corner qcrit}.
proc ucrux::qcrit_csv::read {path} {
    variable header
    if {![file isfile $path]} { error "CSV not found: $path" }
    set f [open $path]; set text [::read $f]; close $f
    if {[string trim $text] eq ""} { error "CSV is empty: $path" }
    if {[string index $text end] ne "\n"} { error "CSV $path does not end with a newline (truncated?)" }
    set lines [split [string range $text 0 end-1] \n]
    if {[lindex $lines 0] ne $header} { error "CSV $path: header is '[lindex $lines 0]', expected '$header'" }
    set nodes [ucrux::spec::get qcrit.nodes]
    set corners [ucrux::spec::get corners.names]
    set qmax [ucrux::spec::get qcrit.qmax_fC]
    set rows {}; set seen [dict create]
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set why ""
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            set why "expected 5 fields"
        } else {
            lassign $fields node stored pol corner q
            if {$node ni $nodes} { set why "node '$node' is not one of $nodes" } \
            elseif {$stored ni {0 1}} { set why "stored_value '$stored' is not 0 or 1" } \
            elseif {$pol ne [polarity_of $stored]} { set why "polarity '$pol' does not follow stored_value $stored" } \
            elseif {$corner ni $corners} { set why "corner '$corner' is not one of $corners" } \
            elseif {$q ne "none" && !([string is double -strict $q] && $q > 0 && $q <= $qmax)} {
                set why "qcrit_fC '$q' is neither 'none' nor a number in (0, $qmax]"
            } elseif {[dict exists $seen $node,$pol,$corner]} { set why "row $node $pol $corner appears twice" }
        }
        if {$why ne ""} { error "garbled line $n in CSV $path: '$line' ($why)" }
        dict set seen $node,$pol,$corner 1
        lappend rows [dict create node $node stored $stored polarity $pol corner $corner qcrit $q]
    }
    if {![llength $rows]} { error "CSV $path has no rows" }
    return $rows
}

# Writes ROWS to PATH, ordered by spec corner order, node, stored value.
proc ucrux::qcrit_csv::write {path rows} {
    variable header
    set corners [ucrux::spec::get corners.names]
    set sorted [lsort -command [list ucrux::qcrit_csv::Order $corners] $rows]
    set f [open $path w]
    puts $f $header
    foreach r $sorted {
        puts $f [join [list [dict get $r node] [dict get $r stored] [dict get $r polarity] \
                           [dict get $r corner] [dict get $r qcrit]] ,]
    }
    close $f
}

proc ucrux::qcrit_csv::Order {corners a b} {
    foreach k {corner node stored} {
        set x [dict get $a $k]; set y [dict get $b $k]
        if {$k eq "corner"} { set x [lsearch $corners $x]; set y [lsearch $corners $y] }
        if {$x ne $y} { return [expr {$x < $y ? -1 : 1}] }
    }
    return 0
}

# The worst (least) critical charge among ROWS (optionally of one CORNER): a dict
# {qcrit value rows {matching rows}}, or {qcrit none rows {}} when no row upsets.
proc ucrux::qcrit_csv::worst {rows {corner ""}} {
    set best ""; set at {}
    foreach r $rows {
        if {$corner ne "" && [dict get $r corner] ne $corner} { continue }
        set q [dict get $r qcrit]
        if {$q eq "none"} { continue }
        if {$best eq "" || $q < $best} { set best $q; set at [list $r] } elseif {$q == $best} { lappend at $r }
    }
    if {$best eq ""} { return [dict create qcrit none rows {}] }
    return [dict create qcrit $best rows $at]
}

# One-line description of a row: `X3 pos (X3 at 0) slow 12.345 fC`.
proc ucrux::qcrit_csv::describe {r} {
    set q [dict get $r qcrit]
    return "[dict get $r node] [dict get $r polarity] ([dict get $r node] at [dict get $r stored]) [dict get $r corner] [expr {$q eq {none} ? {none} : "$q fC"}]"
}
