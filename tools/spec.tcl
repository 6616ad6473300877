#!/usr/bin/env tclsh
# Prints the specification: `spec.tcl json` (all keys, values as strings or lists),
# `spec.tcl get KEY`, `spec.tcl table` (key, value, source as Markdown rows).
source [file join [file dirname [info script]] .. lib ucrux spec.tcl]
package require json::write
ucrux::spec::load
lassign $argv cmd key
switch -- $cmd {
    get { puts [ucrux::spec::get $key] }
    json {
        json::write indented 0
        set items {}
        foreach k [ucrux::spec::keys] {
            lappend items $k [json::write object value [json::write string [ucrux::spec::get $k]] \
                                  source [json::write string [ucrux::spec::source_of $k]]]
        }
        puts [json::write object {*}$items]
    }
    table {
        puts "| key | value | source |\n|---|---|---|"
        foreach k [ucrux::spec::keys] {
            set v [string map {\n " " | \\|} [regsub -all {\s+} [ucrux::spec::get $k] " "]]
            puts "| $k | $v | [string map {| \\|} [ucrux::spec::source_of $k]] |"
        }
    }
    default { puts stderr "usage: spec.tcl json|get KEY|table"; exit 2 }
}
