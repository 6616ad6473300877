#!/usr/bin/env tclsh
# Prints the absolute path of kit file KEY (spec kit.KEY); errors if PDK_ROOT is
# unset, the kit is not installed, or the file is missing.
source [file join [file dirname [info script]] .. lib ucrux kit.tcl]
if {[llength $argv] != 1} { puts stderr "usage: kitpath.tcl KEY"; exit 2 }
if {[catch {puts [ucrux::kit::path [lindex $argv 0]]} err]} { puts stderr "kitpath: $err"; exit 1 }
