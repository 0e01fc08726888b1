#!/usr/bin/env tclsh
# UMBIC model benches: block decks at signoff's corner and the model's parameters, then the model's
# 1024-count ramp (ramp), three transistor conversions against the model (agree), or the model's
# 1024-count conversion of $SIGNOFF_VSIG (long)
#
# usage: tclsh scripts/model_bench.tcl ramp|agree|long [-j JOBS]   (run by signoff, from the project's root)

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model_lib.tcl]

set mode [lindex $argv 0]
if {$mode ni {ramp agree long}} {
    puts "error: the first argument must be ramp, agree or long, not '$mode'"
    exit 1
}
set jobs 1
if {[lindex $argv 1] eq "-j"} {
    set jobs [lindex $argv 2]
}
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts "error: $name is not set; the model bench runs under signoff"
        exit 1
    }
}
set work $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set started [clock seconds]

# The deck with its includes inlined, signoff's header and netlist at the top, and parameters
# appended after the deck's own so that they win. d_cosim gets a short link to the controller.
proc inline {path} {
    global root
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel
    set body {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.include\s+\$ROOT/(\S+)} $line -> relative]} {
            lappend body {*}[inline [file join $root $relative]]
        } else {
            lappend body $line
        }
    }
    return $body
}

proc write_deck {name source parameters} {
    global root work env
    set folder [file join $work $name]
    file mkdir $folder
    set lines [inline [file join $root $source]]
    set deck [list [lindex $lines 0] ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.end\s*$} $line]} continue
        if {[string first {$ROOT/build/ctrl/umbic_ctrl.vvp} $line] >= 0} {
            file delete [file join $folder ctrl.vvp]
            file link -symbolic [file join $folder ctrl.vvp] [file join $root build ctrl umbic_ctrl.vvp]
            set line [string map [list {$ROOT/build/ctrl/umbic_ctrl.vvp} ./ctrl.vvp] $line]
        }
        lappend deck [string map [list {$ROOT} $root] $line]
    }
    dict for {parameter value} $parameters {
        lappend deck ".param $parameter=$value"
    }
    lappend deck ".end"
    set channel [open [file join $folder run.sp] w]
    puts $channel [join $deck "\n"]
    close $channel
    return $folder
}

# ngspice runs, at most $jobs at once, one thread each, from a queue. The model's own runs in vvp
# take a slot of the same queue once its parameters are known, while the conversions go on.
set queue {}
set running [dict create]
set failed {}
set outputs [dict create]

proc pump {} {
    global queue running jobs
    while {[llength $queue] > 0 && [dict size $running] < $jobs} {
        lassign [lindex $queue 0] name command
        set queue [lrange $queue 1 end]
        set channel [open |[list sh -c $command] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list job_done $channel $name]
        dict set running $name $channel
    }
}

proc submit {name command} {
    global queue
    lappend queue [list $name $command]
    pump
}

# The shell stays up until ngspice ends, so that the pipe is read to its end only then; an
# exec'd ngspice with its output in run.log would close the pipe at once, and the blocking close in
# job_done would then wait on that one run while the others finished unseen.
proc submit_deck {folder} {
    submit [file tail $folder] "cd '$folder' || exit 1; ngspice -b run.sp > run.log 2>&1; exit \$?"
}

proc job_done {channel name} {
    global running failed outputs
    dict append outputs $name [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failed "$name: failed ($message)"
    }
    dict unset running $name
    pump
}

# waits until none of the named jobs is queued or running; a failure anywhere ends the bench, and
# the runs still going are ended first
proc wait_for {names} {
    global queue running failed
    while 1 {
        if {[llength $failed] > 0} {
            # the pipe's process is the shell; its ngspice is ended first
            dict for {name channel} $running {
                foreach shell [pid $channel] {
                    catch {exec pkill -P $shell}
                    catch {exec kill $shell}
                }
            }
            fail [join $failed "; "]
        }
        set busy 0
        foreach name $names {
            if {[dict exists $running $name] || [lsearch -index 0 $queue $name] >= 0} {
                set busy 1
            }
        }
        if {!$busy} return
        vwait running
    }
}

# every run's figures; an error line or a failed run stops the bench
proc figures_of {folder} {
    set log [file join $folder run.log]
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(error|Error|ERROR)\M} $line]} {
            error "[file tail $folder]: $line"
        }
    }
    return [read_figures $log]
}

proc fail {message} {
    puts "error: $message"
    exit 1
}

# In the agree mode the three transistor conversions go first, the longest first; the block decks
# follow in the remaining slots, also the longest first (the trip deck takes a few minutes, the
# others seconds)
set vsigs {0.25 0.5 0.75}
set conversions {}
if {$mode eq "agree"} {
    foreach vsig [lreverse $vsigs] {
        submit_deck [write_deck adc64_$vsig benches/adc64.sp [dict create vsig $vsig]]
        lappend conversions adc64_$vsig
    }
}
set blocks {}
foreach {name source} {
    trip benches/trip.sp
    line benches/model_line.sp
    rmux benches/model_rmux.sp
    opamp benches/opamp.sp
    floor benches/model_floor.sp
    preamp_lag benches/model_preamp_lag.sp
    strobe benches/model_strobe.sp
    offset benches/model_offset.sp
    mux benches/model_mux.sp
} {
    submit_deck [write_deck $name $source {}]
    lappend blocks $name
}
wait_for $blocks

# parameters
if {[catch {
    set parameters [dict create VCM_V [expr {$vdd / 2.0}]]
    set parameters [dict merge $parameters \
        [derive_line [dict merge [figures_of [file join $work line]] [figures_of [file join $work rmux]]]] \
        [derive_opamp [figures_of [file join $work opamp]]] \
        [derive_floor [read_table [file join $work floor model_floor.txt]] [expr {$vdd / 2.0}]] \
        [derive_offset [figures_of [file join $work offset]]] \
        [derive_trip [figures_of [file join $work trip]]] \
        [derive_preamp_lag [read_table [file join $work preamp_lag model_preamp_lag.txt]]] \
        [derive_strobe [figures_of [file join $work strobe]]] \
        [derive_mux [figures_of [file join $work mux]]]]
    figures_of [file join $work floor]
    figures_of [file join $work preamp_lag]
} message]} {
    fail $message
}

set channel [open [file join $work model_parameters.csv] w]
puts $channel "parameter,value"
dict for {name value} $parameters {
    puts "model_[string tolower $name] = $value"
    puts $channel "$name,$value"
}
close $channel

# the model with this corner's parameters
set params_file [file join $work model_params.svh]
set channel [open $params_file w]
set overrides {}
dict for {name value} $parameters {
    lappend overrides ".$name\([format %.9g $value]\)"
}
puts $channel "`define MODEL_PARAMS [join $overrides {, }]"
close $channel
set vvp [file join $work umbic_model_tb.vvp]
if {[catch {exec iverilog -g2012 -o $vvp $params_file [file join $root rtl umbic_ctrl.sv] \
        [file join $root model umbic_model.sv] [file join $root model umbic_model_tb.sv]} message]} {
    fail "model did not compile: $message"
}

# The ramp locates every transition of the 1024-count mode by bisection (see the testbench)
if {$mode eq "ramp"} {
    set csv [file join $work model_inl.csv]
    if {[catch {exec vvp -n $vvp +ramp +csv=$csv 2>@1} output]} {
        fail "model ramp failed: $output"
    }
    set ramp [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)$} $line -> name value]} {
            dict set ramp $name $value
        }
    }
    if {[catch {
        puts "inl_lsb = [expr {abs([figure $ramp inl_signed_lsb])}]"
        puts "inl_code = [figure $ramp inl_code]"
        puts "dnl_lsb = [expr {abs([figure $ramp dnl_signed_lsb])}]"
        puts "dnl_code = [figure $ramp dnl_code]"
        puts "first_transition_mv = [figure $ramp first_transition_mv]"
        puts "last_transition_mv = [figure $ramp last_transition_mv]"
        puts "ramp_conversions = [figure $ramp conversions]"
    } message]} {
        fail $message
    }
    puts "bench_minutes = [format %.1f [expr {([clock seconds] - $started) / 60.0}]]"
    exit 0
}

# the model's own 1024-count conversion, for the full-scale sweep beside the transistors
if {$mode eq "long"} {
    if {![info exists env(SIGNOFF_VSIG)]} {
        fail "no vsig for the 1024-count conversion"
    }
    set vsig $env(SIGNOFF_VSIG)
    if {[catch {exec vvp -n $vvp +long +vsig=$vsig 2>@1} output]} {
        fail "model conversion failed: $output"
    }
    if {![regexp {model vsig = \S+ code = (\d+) ovr = (\d) unr = (\d)} $output -> code ovr unr]
            || ![regexp {model vsig = \S+ xfer = (\S+)} $output -> xfer]} {
        fail "no model code for vsig $vsig"
    }
    puts "model_code = $code"
    puts "model_ideal = [expr {1024.0 * $vsig / 1.024}]"
    puts "model_ovr = $ovr"
    puts "model_xfer_cnt = $xfer"
    exit 0
}

# the model's own 64-count conversions, then agreement with the transistors
if {[catch {exec vvp -n $vvp +vsig=[join $vsigs ,] 2>@1} output]} {
    fail "model conversions failed: $output"
}
wait_for $conversions
set pairs {}
foreach vsig $vsigs {
    if {![regexp "model vsig = $vsig code = (\\d+)" $output -> model]} {
        fail "no model code for vsig $vsig"
    }
    if {[catch {figures_of [file join $work adc64_$vsig]} conversion]
            || [catch {figure $conversion code} transistor]} {
        fail "transistor conversion at vsig $vsig: $conversion"
    }
    set transistor [expr {int(round($transistor))}]
    set label [string map {. p} $vsig]
    puts "code_model_$label = $model"
    puts "code_transistor_$label = $transistor"
    lappend pairs [list $model $transistor]

    # the crossing against a rounding converter, printed beside the codes and judged by no row
    if {[regexp "model vsig = $vsig xfer = (\\S+)" $output -> xfer]} {
        puts "xfer_model_$label = $xfer"
    }
    if {[dict exists $conversion xfer_cnt]} {
        puts "xfer_transistor_$label = [dict get $conversion xfer_cnt]"
    }
}
puts "agree_cnt = [worst_disagreement $pairs]"
puts "bench_minutes = [format %.1f [expr {([clock seconds] - $started) / 60.0}]]"
