#!/usr/bin/env tclsh
# Known answers of the model bench's parameter extraction. The logs are in tests/cases/model; the
# waveform tables are written here from their formulas, into build/test-model.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model_lib.tcl]
set cases [file join $root tests cases model]
set scratch [file join $root build test-model]
file mkdir $scratch

set failures 0
set checks 0

proc check {label script expected {tolerance 1e-6}} {
    global failures checks
    incr checks
    if {[catch {uplevel 1 $script} result]} {
        puts "FAIL $label: error: $result"
        incr failures
        return
    }
    if {abs($result - $expected) > $tolerance * abs($expected)} {
        puts "FAIL $label: $result, expected $expected"
        incr failures
    } else {
        puts "ok   $label: $result"
    }
}

proc check_error {label script} {
    global failures checks
    incr checks
    if {[catch {uplevel 1 $script} result]} {
        puts "ok   $label: refused ($result)"
    } else {
        puts "FAIL $label: gave $result, expected an error"
        incr failures
    }
}

proc log {name} {
    global cases
    return [read_figures [file join $cases $name]]
}

# a table as wrdata writes two vectors against one scale
proc write_table {name rows} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    set index 0
    foreach row $rows {
        lassign $row a b
        puts $channel [format "%.9e %.9e %.9e %.9e" $index $a $index $b]
        incr index
    }
    close $channel
    return $path
}

# passives
set line [derive_line [log line.log]]
check "Rint" {dict get $line RINT_OHM} 25e6
check "line lag" {dict get $line LINE_LAG_S} 3e-6
check "Cff" {dict get $line CFF_F} 1.3e-13
check "Cff time constant" {dict get $line CFF_TAU_S} 2e-6
check "Cint" {dict get $line CINT_F} 60e-12
check "mux on VIN" {dict get $line RMUX_IN_OHM} 3000
check "mux on VREFN" {dict get $line RMUX_REF_OHM} 2000
check "mux on VCM" {dict get $line RMUX_CM_OHM} 1000
check_error "passives, a figure missing" {derive_line [log line_missing.log]}
check_error "passives, a figure garbled" {derive_line [log line_garbled.log]}
check_error "passives, no log" {derive_line [log none.log]}

# op-amp
set opamp [derive_opamp [log opamp.log]]
check "op-amp gain" {dict get $opamp OPAMP_GAIN} 1e5
check "loop crossover" {dict get $opamp LOOP_UGF_HZ} 0.8e6
check_error "op-amp, wrong log" {derive_opamp [log trip.log]}

# Floor: the summing node holds 2 mV down to -1.35 V and then moves 5 mV for every 10 mV of output.
set rows {}
for {set step 0} {$step <= 160} {incr step} {
    set out [expr {-0.01 * $step}]
    set x [expr {$out >= -1.35 ? 2e-3 + 1e-7 * $step : 2e-3 + 0.5 * (-1.35 - $out)}]
    lappend rows [list $out $x]
}
check "floor" {dict get [derive_floor [read_table [write_table floor.txt $rows]] 1.65] VINT_FLOOR_V} 0.30
check_error "floor, never reached" {derive_floor [read_table [write_table flat.txt [lrange $rows 0 100]]] 1.65}
check_error "floor, rising table" {derive_floor [read_table [write_table rising.txt [lreverse $rows]]] 1.65}
set channel [open [file join $scratch garbled.txt] w]
puts $channel "0 0 0 2e-3\n1 -0.01 1 2e-3\n2 -0.02 2 abc"
close $channel
check_error "floor, garbled table" {read_table [file join $scratch garbled.txt]}
check_error "floor, no table" {read_table [file join $scratch none.txt]}

# offset in either sign
check "offset, positive" {dict get [derive_offset [log offset_positive.log]] VOS_V} 2e-4
check "offset, negative" {dict get [derive_offset [log offset_negative.log]] VOS_V} -3e-4
check_error "offset, no gain" {derive_offset [log offset_no_gain.log]}

check "trip level" {dict get [derive_trip [log trip.log]] TRIP_V} -1.6e-5
check_error "trip, wrong log" {derive_trip [log opamp.log]}

# Comparator lag: two poles of 100 ns and 20 ns delay a ramp by 120 ns, in either polarity, which
# a 63 % crossing (about 110 ns) would not give.
foreach {label gain} {rising 0.0125 falling -0.0125} {
    set rows {}
    for {set step -100} {$step <= 3000} {incr step} {
        set t [expr {2e-9 * $step}]
        if {$t < 0} {
            set value 0.01
        } else {
            set first [expr {exp(-$t / 100e-9)}]
            set second [expr {exp(-$t / 20e-9)}]
            set value [expr {0.01 + $gain * (1.0 - (100.0 * $first - 20.0 * $second) / 80.0)}]
        }
        lappend rows [list $t $value]
    }
    check "comparator lag, $label" {dict get [derive_preamp_lag [read_table [write_table lag_$label.txt $rows]]] PREAMP_TAU_S} 120e-9 2e-3
}
set flat {}
for {set step -100} {$step <= 300} {incr step} {
    lappend flat [list [expr {2e-9 * $step}] 0.01]
}
check_error "comparator lag, no response" {derive_preamp_lag [read_table [write_table lag_flat.txt $flat]]}

# strobe delay, the latest edge whichever comes first
check "strobe, latest first" {dict get [derive_strobe [log strobe_first.log]] STROBE_DELAY_S} 3.47e-7
check "strobe, latest last" {dict get [derive_strobe [log strobe_last.log]] STROBE_DELAY_S} 3.47e-7
check_error "strobe, none printed" {derive_strobe [log strobe_none.log]}

# the mux's close delay at the start of DE, not of INT
check "mux, DE delay" {dict get [derive_mux [log mux.log]] MUX_DELAY_S} 6.5e-8
check_error "mux, DE delay missing" {derive_mux [log mux_missing.log]}
check_error "mux, negative delay" {derive_mux [log mux_negative.log]}

# agreement, the worst pair in either place and sign
check "agreement, worst first" {worst_disagreement {{16 19} {31 31} {47 46}}} 3
check "agreement, worst last" {worst_disagreement {{16 16} {31 30} {44 47}}} 3
check "agreement, model high" {worst_disagreement {{18 16} {31 31} {47 47}}} 2
check_error "agreement, code garbled" {worst_disagreement {{16 16} {31 x} {47 47}}}
check_error "agreement, no pairs" {worst_disagreement {}}

puts "failures = $failures of $checks"
exit [expr {$failures > 0}]
