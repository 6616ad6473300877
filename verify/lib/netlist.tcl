# verify/lib/netlist.tcl -- reading SPICE netlists for the LVS gate.
#
# Only what the gate needs: logical lines (continuations joined, comments
# dropped), one .subckt with its ports and body, device lines, and a copy with
# X-style MOS lines written as M lines for the LVS tools. Every problem is an
# error whose message says what is wrong with which file.

namespace eval ucrux::netlist {}

# Logical lines of PATH as a list of {line_number text}: `+` lines joined to the
# line before, `*` comment lines dropped (a `$` stays: Magic writes `$SUB` nets).
proc ucrux::netlist::lines {path} {
    set f [open $path]
    set text [read $f]
    close $f
    set result {}
    set n 0
    foreach raw [split $text \n] {
        incr n
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        if {[string index $line 0] eq "+"} {
            if {![llength $result]} { error "$path:$n: continuation line with nothing before it" }
            lset result end 1 "[lindex $result end 1] [string trim [string range $line 1 end]]"
            continue
        }
        lappend result [list $n $line]
    }
    return $result
}

# The .subckt NAME of PATH: dict {ports LIST body {{n text} ...} line N}.
# Errors if the file has no such subcircuit, defines it twice, or ends before
# its .ends (a truncated netlist).
proc ucrux::netlist::subckt {path name} {
    set found 0
    set inside 0
    set ports {}
    set body {}
    set start 0
    foreach item [lines $path] {
        lassign $item n text
        set words [regexp -all -inline {\S+} $text]
        set key [string tolower [lindex $words 0]]
        if {$inside} {
            if {$key eq ".ends"} { set inside 0; continue }
            if {$key eq ".subckt"} { error "$path:$n: .subckt inside $name before its .ends (truncated or nested?)" }
            lappend body $item
            continue
        }
        if {$key eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
            if {$found} { error "$path:$n: subcircuit $name defined twice" }
            set found 1
            set inside 1
            set start $n
            set ports {}
            foreach w [lrange $words 2 end] {
                if {[string first = $w] >= 0} break
                lappend ports $w
            }
        }
    }
    if {!$found} { error "$path: no .subckt $name" }
    if {$inside} { error "$path: .subckt $name (line $start) has no .ends: truncated netlist" }
    return [dict create ports $ports body $body line $start]
}

# Device lines (M or X) of a subckt body.
proc ucrux::netlist::devices {body} {
    set devs {}
    foreach item $body {
        if {[string match -nocase {[mx]*} [lindex $item 1]]} { lappend devs $item }
    }
    return $devs
}

# Model name of a device line: the last word before the first key=value word.
proc ucrux::netlist::model_of {text} {
    set model ""
    foreach w [lrange [regexp -all -inline {\S+} $text] 1 end] {
        if {[string first = $w] >= 0} break
        set model $w
    }
    return $model
}

# Write to OUT a copy of IN where each X line that calls one of MODELS (the
# kit's MOS devices) is an M line with the same name, nets, model and
# parameters: a change of format only. Returns the number of lines changed.
proc ucrux::netlist::write_mos_as_m {in out models} {
    set changed 0
    set text ""
    foreach item [lines $in] {
        lassign $item n line
        if {[string match -nocase {x*} $line] && [model_of $line] in $models} {
            set words [regexp -all -inline {\S+} $line]
            set nets 0
            foreach w [lrange $words 1 end] {
                if {[string first = $w] >= 0} break
                incr nets
            }
            # nets counts the model too: drain gate source bulk model
            if {$nets != 5} { error "$in:$n: MOS line needs 4 nets and a model: $line" }
            set line "M[string range $line 1 end]"
            incr changed
        }
        append text $line \n
    }
    set f [open $out w]
    puts -nonewline $f $text
    close $f
    return $changed
}
