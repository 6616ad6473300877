#!/usr/bin/env tclsh
# Build one routed block: tclsh flow/build_block.tcl NAME [WORK_HOME]
# Runs the installed OpenROAD-flow-scripts ($FLOW_HOME, spec block.flow_platform)
# on blocks/NAME/config.mk with the library's views: the committed LEF and Liberty
# of every cell of spec cells.names, the site LEF, and the GDS `make build` wrote.
# WORK_HOME (default build/blocks/NAME) is emptied first, so every build starts
# from the Verilog; the flow's log is WORK_HOME/flow.log. Exits non-zero when the
# flow fails or leaves any final result missing.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib ucrux spec.tcl]
ucrux::spec::load

proc die {msg} { puts stderr "build_block: $msg"; exit 1 }

if {[llength $argv] < 1 || [llength $argv] > 2} { die "usage: flow/build_block.tcl NAME \[WORK_HOME\]" }
set name [lindex $argv 0]
if {$name ni [ucrux::spec::get block.names]} { die "block '$name' is not in spec block.names" }
set config [file join $root blocks $name config.mk]
if {![file exists $config]} { die "no flow config $config" }
set work [file normalize [expr {[llength $argv] == 2 ? [lindex $argv 1] : [file join $root build blocks $name]}]]
if {![info exists env(FLOW_HOME)] || $env(FLOW_HOME) eq ""} { die "FLOW_HOME is not set (the installed OpenROAD-flow-scripts' flow folder)" }
set flow_home $env(FLOW_HOME)
set platform [ucrux::spec::get block.flow_platform]
if {![file isdirectory [file join $flow_home platforms $platform]]} { die "no platform $platform under $flow_home/platforms" }
foreach t {make openroad yosys klayout} {
    if {[auto_execok $t] eq ""} { die "tool not found on PATH: $t" }
}

# The library's views, committed (LEF, Liberty) or built (GDS).
set cells [ucrux::spec::get cells.names]
set site [ucrux::spec::get slice.site]
set lefs [list [file join $root cells $site.lef]]
set gds {}
foreach c $cells {
    lappend lefs [file join $root cells $c $c.lef]
    lappend gds [file join $root build $c $c.gds]
}
set libs {}
foreach {flow_corner corner} [ucrux::spec::get block.flow_corners] {
    set tag [dict get [ucrux::spec::get corners.liberty_tags] $corner]
    dict set libs $flow_corner [file join $root cells [ucrux::spec::get liberty.library]_$tag.lib]
}
foreach f [concat $lefs $gds [dict values $libs]] {
    if {![file exists $f]} { die "missing view $f (run make build for GDS)" }
}
set hook [file join $root [ucrux::spec::get block.slice_pdn_hook]]
if {![file exists $hook]} { die "missing flow hook $hook" }

file delete -force $work
file mkdir $work
set log [file join $work flow.log]
set vars [list \
    DESIGN_CONFIG=$config WORK_HOME=$work FLOW_HOME=$flow_home UCRUX_ROOT=$root \
    "UCRUX_LEFS=[join $lefs]" "UCRUX_GDS=[join $gds]" \
    UCRUX_TYP_LIBS=[dict get $libs typ] UCRUX_SLOW_LIBS=[dict get $libs slow] \
    UCRUX_FAST_LIBS=[dict get $libs fast] "UCRUX_CORNERS=[dict keys $libs]" \
    UCRUX_SLICE_SITE=$site UCRUX_PDN_HOOK=$hook \
    NUM_CORES=[ucrux::spec::get block.flow_threads]]
puts "build_block: $name: OpenROAD-flow-scripts ($flow_home, $platform) into $work (log $log)"
set t0 [clock milliseconds]
set status [catch {exec make -C $flow_home {*}$vars >$log 2>@1} err]
set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
if {$status} {
    set f [open $log]; set lines [split [read $f] \n]; close $f
    puts stderr [join [lrange $lines end-20 end] \n]
    die "the flow failed after [format %.0f $secs] s (see $log)"
}
set results [file join $work results $platform $name base]
foreach ext {gds def v odb spef sdc} {
    if {![file exists [file join $results 6_final.$ext]] || [file size [file join $results 6_final.$ext]] == 0} {
        die "the flow ended without results/.../6_final.$ext (see $log)"
    }
}
puts [format "build_block: %s done in %.0f s: %s" $name $secs $results]
