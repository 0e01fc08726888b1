# UMBIC model bench: decks, their figures and the model's parameters

# figures printed as "name = number"
proc read_figures {log} {
    if {![file exists $log]} {
        error "no log $log"
    }
    set figures [dict create]
    set channel [open $log]
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    close $channel
    return $figures
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "figure $name was not printed"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value]} {
        error "figure $name is not a number: $value"
    }
    return $value
}

# Rows of a table that ngspice's wrdata wrote for two vectors: each line holds the scale and the
# first vector, then the scale and the second, and a row here is the two vectors' values.
proc read_table {path} {
    if {![file exists $path]} {
        error "no table $path"
    }
    set rows {}
    set channel [open $path]
    foreach line [split [read $channel] "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != 4} {
            close $channel
            error "row of [llength $fields] fields in $path: $line"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                close $channel
                error "row in $path is not numbers: $line"
            }
        }
        lappend rows [list [lindex $fields 1] [lindex $fields 3]]
    }
    close $channel
    if {[llength $rows] < 10} {
        error "table $path has [llength $rows] rows"
    }
    return $rows
}

proc require_positive {name value} {
    if {!($value > 0)} {
        error "$name = $value is not positive"
    }
    return $value
}

# Rint, its lag, the Cff branch, Cint and the mux, from the passives' deck
proc derive_line {figures} {
    set ustep [figure $figures ustep_v]
    set istep [figure $figures istep_a]
    if {$istep == 0 || $ustep == 0} {
        error "no step in the passives' deck"
    }
    set rint [require_positive rint_ohm [expr {$ustep / $istep}]]
    set lag [require_positive line_lag_s [expr {[figure $figures late_q_c] / $istep}]]
    set charge [figure $figures branch_q_c]
    set cff [require_positive cff_f [expr {$charge / $ustep}]]
    set tau [require_positive cff_tau_s [expr {[figure $figures branch_moment_cs] / $charge}]]

    # 100 nA for 6 us
    set cint [require_positive cint_f [expr {100e-9 * 6e-6 / [figure $figures cint_dv_v]}]]
    set parameters [dict create RINT_OHM $rint LINE_LAG_S $lag CFF_F $cff CFF_TAU_S $tau CINT_F $cint]
    foreach {path name} {in RMUX_IN_OHM ref RMUX_REF_OHM cm RMUX_CM_OHM} {
        dict set parameters $name [require_positive $name [expr {[figure $figures mux_drop_${path}_v] / 100e-9}]]
    }
    return $parameters
}

# DC gain and the integrator loop's crossover, from the op-amp's loop deck
proc derive_opamp {figures} {
    set gain [expr {pow(10.0, [figure $figures gain_db] / 20.0)}]
    set ugf [expr {[figure $figures gbw_mhz] * 1e6}]
    return [dict create OPAMP_GAIN [require_positive OPAMP_GAIN $gain] \
        LOOP_UGF_HZ [require_positive LOOP_UGF_HZ $ugf]]
}

# The floor is the lowest output at which the summing node has moved by at most 0.1 mV from where
# it sat with the output at VCM. The rows run from the output at VCM downwards.
proc derive_floor {rows vcm} {
    set reference [lindex $rows 0 1]
    set start [lindex $rows 0 0]
    if {abs($start) > 0.01} {
        error "floor table starts $start V away from VCM"
    }
    set floor ""
    set previous $start
    foreach row $rows {
        lassign $row out x
        if {$out > $previous + 1e-6} {
            error "floor table is not falling at $out V"
        }
        set previous $out
        if {abs($x - $reference) > 1e-4} break
        set floor $out
    }
    if {$floor eq "" || $floor == $start} {
        error "no output swing in the floor table"
    }
    if {$floor == [lindex $rows end 0]} {
        error "the floor table ends before the op-amp reaches its floor"
    }
    return [dict create VINT_FLOOR_V [expr {$vcm + $floor}]]
}

# offset referred to the input: the zero window's drift over the gain of the known window
proc derive_offset {figures} {
    set zero [figure $figures drift_zero_v]
    set known [figure $figures drift_known_v]
    set input [figure $figures vknown_v]
    if {$input == 0} {
        error "no known input in the offset deck"
    }
    set gain [require_positive "integration gain" [expr {($zero - $known) / $input}]]
    return [dict create VOS_V [expr {-$zero / $gain}]]
}

proc derive_trip {figures} {
    return [dict create TRIP_V [expr {[figure $figures trip_mv] * 1e-3}]]
}

# The comparator's lag is the mean delay of its step response, the area between the normalised
# response and 1. The rows start before the step at time 0.
proc derive_preamp_lag {rows} {
    set before {}
    foreach row $rows {
        lassign $row t value
        if {$t < 0 && $t > -0.5e-6} {
            lappend before $value
        }
    }
    if {[llength $before] == 0} {
        error "no rows before the comparator's step"
    }
    set base [expr {[tcl::mathop::+ {*}$before] / [llength $before]}]
    set final [lindex $rows end 1]
    if {abs($final - $base) < 1e-3} {
        error "the comparator's step response is under 1 mV"
    }
    set area 0.0
    set last_t ""
    foreach row $rows {
        lassign $row t value
        if {$t < 0} continue
        set rest [expr {1.0 - ($value - $base) / ($final - $base)}]
        if {$last_t ne ""} {
            set area [expr {$area + 0.5 * ($rest + $last_rest) * ($t - $last_t)}]
        }
        set last_t $t
        set last_rest $rest
    }
    if {$last_t eq ""} {
        error "no rows after the comparator's step"
    }
    return [dict create PREAMP_TAU_S [require_positive PREAMP_TAU_S $area]]
}

# the latest of the strobe edges
proc derive_strobe {figures} {
    set delays {}
    dict for {name value} $figures {
        if {[string match strobe_delay_* $name]} {
            lappend delays $value
        }
    }
    if {[llength $delays] == 0} {
        error "no strobe delay printed"
    }
    return [dict create STROBE_DELAY_S [require_positive STROBE_DELAY_S [tcl::mathfunc::max {*}$delays]]]
}

# The delay with which DE starts after its clock edge, while the new switch closes. INT starts
# the same way behind its own edge, so the window keeps its length.
proc derive_mux {figures} {
    set delay [figure $figures mux_de_delay_s]
    if {$delay < 0 || $delay > 0.5e-6} {
        error "mux close delay $delay s lies outside half a clock"
    }
    return [dict create MUX_DELAY_S $delay]
}

# the largest |model code - transistor code| over pairs of codes
proc worst_disagreement {pairs} {
    if {[llength $pairs] == 0} {
        error "no conversions to compare"
    }
    set worst 0
    foreach pair $pairs {
        lassign $pair model transistor
        if {![string is integer -strict $model] || ![string is integer -strict $transistor]} {
            error "code pair is not two integers: $pair"
        }
        set worst [expr {max($worst, abs($model - $transistor))}]
    }
    return $worst
}
