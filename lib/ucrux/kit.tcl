# ucrux::kit -- where the kit and the tools are; every failure here is an error.
source [file join [file dirname [info script]] spec.tcl]
namespace eval ucrux::kit {}

# Root of the kit named in the spec (or NAME): $PDK_ROOT/<name>; errors if absent.
proc ucrux::kit::root {{name ""}} {
    global env
    if {$name eq ""} { set name [ucrux::spec::get kit.name] }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set (the kit is read from \$PDK_ROOT/$name)"
    }
    set root [file join $env(PDK_ROOT) $name]
    if {![file isdirectory $root]} { error "kit '$name' is not installed (no $root)" }
    return $root
}

# Absolute path of a kit file named by spec key kit.KEY; errors if it is missing.
proc ucrux::kit::path {key {name ""}} {
    set p [file join [root $name] [ucrux::spec::get kit.$key]]
    if {![file exists $p]} { error "kit file missing: $p (spec kit.$key)" }
    return $p
}

# Full path of TOOL on PATH; errors if it is not there.
proc ucrux::kit::tool {name} {
    set p [auto_execok $name]
    if {$p eq ""} { error "tool not found on PATH: $name" }
    return [lindex $p 0]
}
