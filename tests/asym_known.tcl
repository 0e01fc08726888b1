# Known answers of scripts/pair_asymmetry.tcl on hand-worked netlists in tests/cases/asym
set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts pair_asymmetry.tcl]
set cases [file join $root tests cases asym]
set failures 0

proc run {arguments} {
    global script
    set status [catch {exec tclsh $script {*}$arguments 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)$" $output -> value]} {
        return $value
    }
    return ""
}

proc check {label arguments name expected} {
    global failures
    lassign [run $arguments] status output
    set value [figure $output $name]
    if {$status != 0 || $value eq "" || abs($value - $expected) > 1e-3 * abs($expected) + 1e-9} {
        puts "FAIL $label: $name = '$value', expected $expected ($output)"
        incr failures
    } else {
        puts "ok $label: $name = $value"
    }
}

proc check_error {label arguments} {
    global failures
    lassign [run $arguments] status output
    if {$status == 0 || ![string match "error: *" $output]} {
        puts "FAIL $label: accepted ($output)"
        incr failures
    } else {
        puts "ok $label: refused"
    }
}

set pair [list -netlist [file join $cases pair.spice]]

# totals: inp 15 fF, inn 7.5 fF, so 200 * 7.5 / 22.5 = 66.67 % in either order
check "net totals, larger first" [concat $pair gate=inp/inn] gate_a_ff 15
check "net totals, larger first" [concat $pair gate=inp/inn] gate_b_ff 7.5
check "net totals, larger first" [concat $pair gate=inp/inn] gate_asym_pct 66.67
check "net totals, smaller first" [concat $pair gate=inn/inp] gate_asym_pct 66.67

# coupling: inp to o1 3 fF against inn to d2 1.5 fF; an absent coupling counts 0
check "coupling" [concat $pair gd=inp:o1/inn:d2] gd_a_ff 3
check "coupling" [concat $pair gd=inp:o1/inn:d2] gd_asym_pct 66.67
check "coupling absent on one side" [concat $pair cross=inp:d2/inn:d2] cross_asym_pct 200

# prefixes: o1 has 20f and 3fF, d2 has 0.02p and 1.5e-15
check "prefixes" [concat $pair drain=o1/d2] drain_a_ff 23
check "prefixes" [concat $pair drain=o1/d2] drain_b_ff 21.5

# inputs that must be refused
check_error "net with no capacitor" [concat $pair gate=inp/nowhere]
check_error "garbled value" [list -netlist [file join $cases garbled.spice] gate=inp/inn]
check_error "continued line" [list -netlist [file join $cases continued.spice] gate=inp/inn]
check_error "no capacitors" [list -netlist [file join $cases none.spice] gate=inp/inn]
check_error "missing file" [list -netlist [file join $cases absent.spice] gate=inp/inn]
check_error "pair not understood" [concat $pair gate=inp]

puts "failures = $failures"
exit [expr {$failures > 0}]
