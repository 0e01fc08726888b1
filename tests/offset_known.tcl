# Known-answer check of the offset bench. With the same seed, 0.3 mV added to the zero conversion
# must read back within 10 uV in either sign, in the offset and in the zero error of the whole
# conversion, and the zero conversion with every tolerance ten times tighter, where given, must
# move both by under 10 uV.
# Usage: tclsh tests/offset_known.tcl ZERO PLUS MINUS [TIGHT|-] [expect-fail], each a run.log

set step_mv 0.3
set tolerance_mv 0.010

proc figure {path name} {
    if {![file readable $path]} {
        return -code error "no run log $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found [regexp -all -line -inline "^$name = (\\S+)\$" $text]
    if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
        return -code error "no single numeric $name in $path"
    }
    return [lindex $found 1]
}

lassign $argv zero_log plus_log minus_log tight_log mode
if {$tight_log eq ""} {
    set tight_log -
}
set passed 0
set failed 0

proc judge {name read expected} {
    global tolerance_mv passed failed
    set error [expr {$read - $expected}]
    set ok [expr {abs($error) <= $tolerance_mv}]
    puts [format "%s %s: read %+.5f mV against %+.3f mV, error %+.2f uV" \
        [expr {$ok ? "PASS" : "FAIL"}] $name $read $expected [expr {$error * 1e3}]]
    if {$ok} {incr passed} else {incr failed}
}

foreach name {vos_mv zero_err_mv} {
    if {[catch {
        set zero [figure $zero_log $name]
        judge "$name, 0.3 mV added" [expr {[figure $plus_log $name] - $zero}] $step_mv
        judge "$name, 0.3 mV taken" [expr {[figure $minus_log $name] - $zero}] [expr {-$step_mv}]
        if {$tight_log ne "-"} {
            judge "$name, tolerances ten times tighter" [expr {[figure $tight_log $name] - $zero}] 0
        }
    } message]} {
        puts "FAIL: $message"
        incr failed
    }
}

# the garbled cases must fail, so their verdict is inverted
if {$mode eq "expect-fail"} {
    puts "expected to fail: [expr {$failed > 0 ? "it did" : "it did not"}]"
    set passed [expr {$failed > 0}]
    set failed [expr {1 - $passed}]
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
