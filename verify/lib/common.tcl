# verify/lib/common.tcl -- shared by the verify/* gates: argument parsing,
# verdict lines, input-file checks, timed tool runs, the KLayout Python.
#
# Gate contract: exit 0 only after `VERDICT <gate> PASS ...`; every other end
# (failed check, bad argument, missing tool or file, crash) prints
# `VERDICT <gate> FAIL: <reason>` and exits 1.

set ::ucrux_root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $::ucrux_root lib ucrux kit.tcl]

# Python helpers import lib/py/ucrux.py; no byte-code files outside the run folder.
set ::env(PYTHONDONTWRITEBYTECODE) 1

namespace eval ucrux::verify {
    variable gate unknown
    variable usage ""
    namespace export main fail pass note parse_args require_file make_out fresh_dir \
        run_tool read_text write_text tool kit_path python py_helper ok_fields
}

proc ucrux::verify::fail {reason} {
    variable gate
    # One line: a reason with newlines would hide behind the verdict parser.
    set reason [string map [list \n " | "] [string trim $reason]]
    puts "VERDICT $gate FAIL: $reason"
    flush stdout
    exit 1
}

proc ucrux::verify::pass {details} {
    variable gate
    puts "VERDICT $gate PASS $details"
    flush stdout
    exit 0
}

proc ucrux::verify::note {text} { puts $text; flush stdout }

# Run BODY as the gate GATE; any Tcl error inside it is a FAIL, never a pass.
proc ucrux::verify::main {gate usage body} {
    set ucrux::verify::gate $gate
    set ucrux::verify::usage $usage
    if {[catch {uplevel 1 $body} msg]} {
        fail "internal error: $msg"
    }
    fail "gate ended without a verdict"
}

# Parse ARGV against OPTIONS, a dict  --name {required 0|1 value 1|0}.
# Returns a dict name -> value (flags: 1). Bad arguments fail before anything is written.
proc ucrux::verify::parse_args {argv options} {
    variable usage
    set result [dict create]
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {![dict exists $options $a]} { fail "bad arguments: unknown option '$a' (usage: $usage)" }
        if {[dict get $options $a value]} {
            incr i
            if {$i >= [llength $argv]} { fail "bad arguments: $a needs a value (usage: $usage)" }
            set v [lindex $argv $i]
            if {[string trim $v] eq ""} { fail "bad arguments: $a has an empty value (usage: $usage)" }
        } else { set v 1 }
        if {[dict exists $result $a]} { fail "bad arguments: $a given twice" }
        dict set result $a $v
    }
    dict for {name o} $options {
        if {[dict get $o required] && ![dict exists $result $name]} {
            fail "bad arguments: $name is required (usage: $usage)"
        }
    }
    return $result
}

# An input file that must exist, be a regular file and hold something.
proc ucrux::verify::require_file {path what} {
    if {![file exists $path]} { fail "$what not found: $path" }
    if {![file isfile $path]} { fail "$what is not a file: $path" }
    if {[file size $path] == 0} { fail "$what is empty: $path" }
    return [file normalize $path]
}

# The run folder: created only after every argument and input passed its checks.
proc ucrux::verify::make_out {dir} {
    if {[file exists $dir] && ![file isdirectory $dir]} { fail "--out $dir exists and is not a folder" }
    file mkdir $dir
    return [file normalize $dir]
}

# A sub-folder of the run folder, emptied first so no stale report is read.
proc ucrux::verify::fresh_dir {dir} {
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# Run CMD (a list) in folder CWD with stdout+stderr into LOG; prints and returns
# {exit_status seconds}. The status is recorded, never taken as the verdict.
proc ucrux::verify::run_tool {label cwd log cmd} {
    set t0 [clock milliseconds]
    set here [pwd]
    cd $cwd
    set code [catch {exec {*}$cmd >& $log} msg opts]
    cd $here
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set status 0
    if {$code} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} {
            set status [lindex $ec 2]
        } else {
            fail "$label could not be started: $msg"
        }
    }
    note [format "TIME %s %.1f s (exit %d, log %s)" $label $secs $status $log]
    return [list $status $secs]
}

proc ucrux::verify::read_text {path} {
    set f [open $path]
    set t [read $f]
    close $f
    return $t
}

proc ucrux::verify::write_text {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# Tool on PATH, or FAIL.
proc ucrux::verify::tool {name} {
    if {[catch {ucrux::kit::tool $name} p]} { fail $p }
    return $p
}

# Kit file by spec key kit.KEY, or FAIL (PDK_ROOT unset, kit not installed, file missing).
proc ucrux::verify::kit_path {key} {
    if {[catch {ucrux::kit::path $key} p]} { fail $p }
    return $p
}

# The Python that has the klayout module: $PYTHON_EXE, else python3 on PATH.
proc ucrux::verify::python {} {
    global env
    if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
        set py $env(PYTHON_EXE)
        if {![file executable $py]} { fail "PYTHON_EXE is not executable: $py" }
        return $py
    }
    return [tool python3]
}

# Run one of the verify/lib Python helpers; returns its output. The helper ends
# with a line `OK ...` on success; anything else is a FAIL with its message.
proc ucrux::verify::py_helper {label cwd log script args} {
    set py [python]
    set cmd [list $py [file join $::ucrux_root verify lib $script] {*}$args]
    lassign [run_tool $label $cwd $log $cmd] status
    set out [read_text $log]
    if {![regexp -line {^OK\M.*$} $out okline]} {
        set err [lsearch -inline -regexp [split $out \n] {^ERROR:}]
        if {$err eq ""} { set err "no result line (exit $status); last lines: [join [lrange [split [string trim $out] \n] end-3 end] { | }]" }
        fail "$label: $err"
    }
    return $out
}

# The KEY=VALUE words of an `OK ...` line as a dict.
proc ucrux::verify::ok_fields {out} {
    regexp -line {^OK\M(.*)$} $out -> rest
    set d [dict create]
    foreach w $rest {
        if {[regexp {^([^=]+)=(.*)$} $w -> k v]} { dict set d $k $v }
    }
    return $d
}
