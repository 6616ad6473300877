# ucrux::spec -- loads spec/ucrux.tcl and answers for its values.
# The spec file is a list of `def KEY VALUE SOURCE` lines, evaluated in a safe
# child interpreter so it can hold nothing but data.
namespace eval ucrux::spec {
    variable values [dict create]
    variable sources [dict create]
    variable order {}
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

# Load the spec file (default: the repository's spec/ucrux.tcl).
proc ucrux::spec::load {{path ""}} {
    variable values; variable sources; variable order; variable root
    if {$path eq ""} { set path [file join $root spec ucrux.tcl] }
    if {![file readable $path]} { error "spec file not readable: $path" }
    set values [dict create]; set sources [dict create]; set order {}
    set child [interp create -safe]
    interp alias $child def {} ucrux::spec::Define
    set f [open $path]; set text [read $f]; close $f
    try { $child eval $text } finally { interp delete $child }
    return $path
}

# One `def` line of the spec file.
proc ucrux::spec::Define {key value source} {
    variable values; variable sources; variable order
    if {[dict exists $values $key]} { error "spec: $key defined twice" }
    if {[string trim $source] eq ""} { error "spec: $key has no source" }
    dict set values $key $value
    dict set sources $key $source
    lappend order $key
}

# Value of KEY; an unknown key is an error, never an empty default.
proc ucrux::spec::get {key} {
    variable values
    if {![dict size $values]} { load }
    if {![dict exists $values $key]} { error "spec: no value for '$key'" }
    return [dict get $values $key]
}

proc ucrux::spec::source_of {key} {
    variable sources
    get $key
    return [dict get $sources $key]
}

proc ucrux::spec::keys {} { variable order; if {![llength $order]} { load }; return $order }

# The corner dict {section .. vdd .. temp ..} of NAME; unknown names are errors.
proc ucrux::spec::corner {name} {
    if {$name ni [get corners.names]} {
        error "unknown corner '$name' (spec corners.names: [get corners.names])"
    }
    return [get corners.$name]
}
