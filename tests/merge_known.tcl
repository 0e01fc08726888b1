# Known answers of scripts/merge_fingers.tcl, on small netlists written by hand in tests/cases/merge.
# The merged devices, their m and their junction areas and perimeters on each net must come out as
# the case's comment works them; a missing, continued or garbled size must be refused.
#
#   tclsh tests/merge_known.tcl        prints each case and "failures = N", exits 1 on any failure

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases merge]
set out_dir [file join $root build test-merge]
file mkdir $out_dir
set failures 0

proc check {name ok text} {
    global failures
    if {$ok} { puts "pass  $name: $text" } else { puts "FAIL  $name: $text"; incr failures }
}

proc merge {case} {
    global root cases out_dir
    set out [file join $out_dir $case.spice]
    file delete $out
    set status [catch {exec tclsh [file join $root scripts merge_fingers.tcl] [file join $cases $case.spice] $out 2>@1} said]
    return [list $status $said $out]
}

# the known answer
lassign [merge fingers] status said out
check fingers/runs [expr {$status == 0 && [file exists $out]}] $said
set devices [dict create]
set others {}
if {[file exists $out]} {
    set f [open $out]
    foreach line [split [read $f] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 5] eq "sg13_hv_nmos"} {
            set params [dict create]
            foreach word [lrange $words 6 end] {
                lassign [split $word =] key value
                dict set params $key $value
            }
            dict set devices [lindex $words 0] [list [lrange $words 1 4] $params]
        } elseif {[regexp {^[CX]} $line]} {
            lappend others [lindex $words 0]
        }
    }
    close $f
}
check fingers/count [expr {[lsort [dict keys $devices]] eq {X1 X4 X5}}] "devices [lsort [dict keys $devices]], expected X1 X4 X5"
check fingers/others [expr {[lsort $others] eq {C1 X7}}] "other elements [lsort $others], expected C1 X7"
# name, nets, m, ad, pd, as, ps
foreach {name nets m ad pd as ps} {
    X1 {a g b vss} 3 2e-12 6e-6 3e-12 8e-6
    X4 {a g b vss} 1 1e-12 4e-6 1e-12 4e-6
    X5 {a a a vss} 2 1.5e-12 4.5e-6 1.5e-12 4.5e-6
} {
    if {![dict exists $devices $name]} { check fingers/$name 0 "missing"; continue }
    lassign [dict get $devices $name] got_nets params
    set ok [expr {$got_nets eq $nets && [dict get $params m] == $m}]
    set text "nets $got_nets m=[dict get $params m]"
    foreach key {ad pd as ps} {
        set want [set $key]
        set got [dict get $params $key]
        append text " $key=$got"
        if {abs($got - $want) > 1e-4 * $want} { set ok 0 }
    }
    check fingers/$name $ok "$text; expected m=$m ad=$ad pd=$pd as=$as ps=$ps"
}

# inputs that must be refused
foreach {case says} {
    no_area      "no ad in"
    continued    "continuation lines are not read"
    garbled_value "cannot read the value '1q'"
} {
    lassign [merge $case] status said out
    check $case [expr {$status != 0 && [string first $says $said] >= 0 && ![file exists $out]}] \
        "exit status $status, said: [string trim $said]"
}

puts "failures = $failures"
exit [expr {$failures > 0}]
