# Helpers for test cases (tests/*.test.tcl). Inside a case body:
#   $::root     the repository          $::rundir   this case's own run folder
# Every helper raises an error on a miss; a case passes only if its body returns.

# Run CMD (a list); returns {exitcode output}. Output is stdout and stderr together.
proc run {args} {
    set code [catch {exec {*}$args 2>@1} out opts]
    if {$code} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { set status [lindex $ec 2] } else { set status 127 }
    } else { set status 0 }
    return [list $status $out]
}

proc fail {msg} { return -code error $msg }
proc assert {cond msg} { if {![uplevel 1 [list expr $cond]]} { fail $msg } }

# A gate run that must pass: exit 0 and a `VERDICT <gate> PASS` line.
proc expect_pass {args} {
    lassign [run {*}$args] status out
    if {$status != 0 || ![regexp -line {^VERDICT \S+ PASS} $out]} {
        fail "expected PASS, got exit $status:\n[tail $out]"
    }
    return $out
}

# A gate run that must fail for the stated reason: exit non-zero, a
# `VERDICT <gate> FAIL` line, and output matching REASON (a regexp).
proc expect_fail {reason args} {
    lassign [run {*}$args] status out
    if {$status == 0} { fail "expected FAIL ($reason), got exit 0:\n[tail $out]" }
    if {![regexp -line {^VERDICT \S+ FAIL} $out]} { fail "no FAIL verdict line (exit $status):\n[tail $out]" }
    if {![regexp -- $reason $out]} { fail "failed, but not for the stated reason /$reason/:\n[tail $out]" }
    return $out
}

proc tail {text {n 25}} { join [lrange [split $text \n] end-[expr {$n-1}] end] \n }

# Copy repository paths (relative) into DIR, keeping their layout.
proc copy_repo {dir args} {
    foreach rel $args {
        set dst [file join $dir $rel]
        file mkdir [file dirname $dst]
        file copy -force [file join $::root $rel] $dst
    }
    return $dir
}

# Apply a deliberate-test-bug patch from tests/cases to the copy in DIR.
# The patch's first line must say that it is a deliberate test bug.
proc apply_patch {dir patch} {
    set p [file join $::root tests cases $patch]
    set f [open $p]; set first [gets $f]; close $f
    if {![string match -nocase "*deliberate test bug*" $first]} {
        fail "$patch: first line does not say it is a deliberate test bug"
    }
    lassign [run patch --batch --forward -p1 -d $dir -i $p] status out
    if {$status != 0} { fail "patch $patch did not apply:\n$out" }
    return $dir
}

# build/<cell>/<file> of the committed design; an error if `make` has not made it.
proc built {cell file} {
    set p [file join $::root build $cell $file]
    if {![file exists $p]} { fail "missing build output $p (run make first)" }
    return $p
}

proc read_file {path} { set f [open $path]; set t [read $f]; close $f; return $t }
proc write_file {path text} { file mkdir [file dirname $path]; set f [open $path w]; puts -nonewline $f $text; close $f }

# Build a damaged copy of CELL: copy what the build reads (spec, lib, tools, flow,
# the cell's folder) into this case's run folder, apply the deliberate-test-bug
# PATCH from tests/cases, and build it. Returns the copy's build folder.
proc build_damaged {cell patch} {
    set copy [file join $::rundir src]
    copy_repo $copy spec lib tools flow cells/$cell
    apply_patch $copy $patch
    set out [file join $::rundir build $cell]
    lassign [run [file join $copy flow build_cell] $cell [file join $copy cells $cell] $out] status text
    if {$status != 0} { fail "damaged build of $cell with $patch failed:\n[tail $text]" }
    return $out
}

# Plant the damage of recipe tests/cases/RECIPE (a .damage file, read by
# tests/liberty_damage.py) in the Liberty files of folder DIR. Recipes name the
# place they damage, not its numbers, so they hold when the Liberty is regenerated.
proc apply_damage {dir recipe} {
    lassign [run [python_exe] [file join $::root tests liberty_damage.py] [file join $::root tests cases $recipe] $dir] status out
    if {$status != 0} { fail "damage $recipe did not apply:\n$out" }
    return $dir
}

# Python with the klayout module, as the gates use it ($PYTHON_EXE, else python3).
proc python_exe {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} { return $::env(PYTHON_EXE) }
    return python3
}

proc spec_value {key} {
    if {![namespace exists ::ucrux::spec]} { source [file join $::root lib ucrux spec.tcl] }
    return [ucrux::spec::get $key]
}

# The routed block (the first of spec block.names) and its flow result 6_final.EXT
# as `make block` leaves it; an error if it is missing.
proc block_name {} { lindex [spec_value block.names] 0 }
proc block_final {ext} {
    set b [block_name]
    set p [file join $::root build blocks $b results [spec_value block.flow_platform] $b base 6_final.$ext]
    if {![file exists $p]} { fail "missing flow output $p (run make block first)" }
    return $p
}
