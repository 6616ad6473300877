# ucrux::compare_csv -- the comparison report: columns
#   figure,corner,<cell>,<reference>,unit
# one row per figure and corner (corner `-` for the area, which has none); the
# two value columns are numbers, or `none` for a critical charge with no upset up
# to spec qcrit.qmax_fC. The reader is strict: any line it cannot read fails.
source [file join [file dirname [info script]] compare_lib.tcl]
namespace eval ucrux::compare_csv {}

proc ucrux::compare_csv::header {cell ref} { return "figure,corner,$cell,$ref,unit" }

# Writes ROWS (dicts {figure corner a b}) to PATH in figure order, then corner order.
proc ucrux::compare_csv::write {path cell ref rows} {
    set corners [ucrux::spec::get corners.names]
    set out [list [header $cell $ref]]
    foreach fig [ucrux::compare::figure_names] {
        set unit [dict get [ucrux::compare::figure_info $fig] unit]
        foreach c [concat - $corners] {
            foreach r $rows {
                if {[dict get $r figure] eq $fig && [dict get $r corner] eq $c} {
                    lappend out [join [list $fig $c [ucrux::compare::fmt [dict get $r a]] \
                                           [ucrux::compare::fmt [dict get $r b]] $unit] ,]
                }
            }
        }
    }
    set f [open $path w]; puts $f [join $out \n]; close $f
    return $path
}

# Reads PATH; returns a list of dicts {figure corner a b unit}. With COMPLETE 1,
# every figure must be there for every corner of the spec (the committed report).
proc ucrux::compare_csv::read {path cell ref {complete 0}} {
    if {![file isfile $path]} { error "comparison CSV not found: $path" }
    set f [open $path]; set text [::read $f]; close $f
    if {[string trim $text] eq ""} { error "comparison CSV is empty: $path" }
    if {[string index $text end] ne "\n"} { error "comparison CSV $path does not end with a newline (truncated?)" }
    set lines [split [string range $text 0 end-1] \n]
    set want [header $cell $ref]
    if {[lindex $lines 0] ne $want} { error "comparison CSV $path: header is '[lindex $lines 0]', expected '$want'" }
    set corners [ucrux::spec::get corners.names]
    set rows {}; set seen [dict create]; set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set why ""
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            set why "expected 5 fields"
        } else {
            lassign $fields fig corner a b unit
            if {[catch {ucrux::compare::figure_info $fig} info]} {
                set why "unknown figure '$fig'"
            } elseif {$unit ne [dict get $info unit]} {
                set why "unit '$unit', expected '[dict get $info unit]'"
            } elseif {[dict get $info per_corner] && $corner ni $corners} {
                set why "corner '$corner' is not one of $corners"
            } elseif {![dict get $info per_corner] && $corner ne "-"} {
                set why "figure $fig has no corner; expected '-'"
            } elseif {[dict exists $seen $fig,$corner]} {
                set why "row $fig $corner appears twice"
            } else {
                foreach v [list $a $b] {
                    if {$v eq "none" && $fig eq "qcrit_least_fC"} { continue }
                    if {![ucrux::ngspice::is_number $v] || !($v > 0)} { set why "value '$v' is not a positive number"; break }
                }
            }
        }
        if {$why ne ""} { error "garbled line $n in comparison CSV $path: '$line' ($why)" }
        dict set seen $fig,$corner 1
        lappend rows [dict create figure $fig corner $corner a $a b $b unit $unit]
    }
    if {![llength $rows]} { error "comparison CSV $path has no rows" }
    if {$complete} {
        foreach fig [ucrux::compare::figure_names] {
            set cs [expr {[dict get [ucrux::compare::figure_info $fig] per_corner] ? $corners : "-"}]
            foreach c $cs {
                if {![dict exists $seen $fig,$c]} { error "comparison CSV $path has no row $fig $c" }
            }
        }
    }
    return $rows
}

# The row of FIGURE at CORNER in ROWS; an error if absent.
proc ucrux::compare_csv::row {rows figure corner} {
    foreach r $rows {
        if {[dict get $r figure] eq $figure && [dict get $r corner] eq $corner} { return $r }
    }
    error "comparison has no row $figure $corner"
}
