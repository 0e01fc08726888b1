#!/usr/bin/env tclsh
# Capacitance asymmetry of a matched pair, from the capacitors of an extracted netlist
#
# usage: tclsh scripts/pair_asymmetry.tcl [-netlist FILE] NAME=A/B | NAME=A1:A2/B1:B2 ...
#   NAME=A/B          every capacitor on net A against every capacitor on net B
#   NAME=A1:A2/B1:B2  the coupling between A1 and A2 against that between B1 and B2
# Without -netlist it reads cells.spice in $SIGNOFF_DIR, as a bench's post script.

proc fail {message} {
    puts "error: $message"
    exit 1
}

# 1.5e-15, 1.5f, 1.5fF or 1.5
proc farads {text} {
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnum])?f?$} $text -> number prefix]} {
        error "not a capacitance: $text"
    }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 meg 1e6} [string tolower $prefix]]
    return [expr {$number * $scale}]
}

proc read_capacitors {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set lines [split [read $channel] "\n"]
    close $channel
    set capacitors {}
    set previous ""
    foreach line $lines {
        if {[string match "+*" $line] && [string match -nocase "c*" $previous]} {
            fail "continued capacitor line: $previous"
        }
        set previous $line
        if {![string match -nocase "c*" $line]} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 4} {
            fail "capacitor line without two nets and a value: $line"
        }
        lassign $words name first second value
        if {[catch {farads $value} capacitance]} {
            fail "capacitor line with a garbled value: $line"
        }
        lappend capacitors [list $first $second $capacitance]
    }
    if {[llength $capacitors] == 0} {
        fail "no capacitors in $path"
    }
    return $capacitors
}

proc on_net {capacitors net} {
    set total 0.0
    set found 0
    foreach capacitor $capacitors {
        lassign $capacitor first second value
        if {$first eq $net || $second eq $net} {
            set total [expr {$total + $value}]
            set found 1
        }
    }
    if {!$found} {
        fail "no capacitor on net $net"
    }
    return $total
}

# a pair of nets with no capacitor between them couples by 0
proc between {capacitors one other} {
    on_net $capacitors $one
    on_net $capacitors $other
    set total 0.0
    foreach capacitor $capacitors {
        lassign $capacitor first second value
        if {($first eq $one && $second eq $other) || ($first eq $other && $second eq $one)} {
            set total [expr {$total + $value}]
        }
    }
    return $total
}

set netlist ""
set specs {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    if {$word eq "-netlist"} {
        incr index
        set netlist [lindex $argv $index]
    } else {
        lappend specs $word
    }
}
if {$netlist eq ""} {
    if {![info exists env(SIGNOFF_DIR)]} {
        fail "no -netlist and no SIGNOFF_DIR"
    }
    set netlist [file join $env(SIGNOFF_DIR) cells.spice]
}
if {[llength $specs] == 0} {
    fail "no pair named"
}
set capacitors [read_capacitors $netlist]

foreach spec $specs {
    if {[regexp {^(\w+)=([^/:=]+):([^/:=]+)/([^/:=]+):([^/:=]+)$} $spec -> name a1 a2 b1 b2]} {
        set a [between $capacitors $a1 $a2]
        set b [between $capacitors $b1 $b2]
    } elseif {[regexp {^(\w+)=([^/:=]+)/([^/:=]+)$} $spec -> name net_a net_b]} {
        set a [on_net $capacitors $net_a]
        set b [on_net $capacitors $net_b]
    } else {
        fail "pair not understood: $spec"
    }
    if {$a + $b <= 0} {
        fail "$name: no capacitance on either side"
    }
    puts "${name}_a_ff = [format %.4g [expr {$a * 1e15}]]"
    puts "${name}_b_ff = [format %.4g [expr {$b * 1e15}]]"
    puts "${name}_asym_pct = [format %.3g [expr {200.0 * abs($a - $b) / ($a + $b)}]]"
}
