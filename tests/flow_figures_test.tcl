# Known answers of flow/figures.tcl. Each case in tests/cases/flow is the clean run with the case's
# own files laid over it and the files named in its remove deleted. Its expected holds the three
# figures, or fail and the words that the reader must stop with.

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases flow]
set work [file join $root build test-flow]
file delete -force $work

proc read_text {path} {
  set channel [open $path r]
  set text [read $channel]
  close $channel
  return $text
}

proc overlay {from to} {
  foreach folder {logs reports results} {
    file mkdir [file join $to $folder]
    foreach path [glob -nocomplain -directory [file join $from $folder] *] {
      file copy -force $path [file join $to $folder]
    }
  }
}

set failures 0
foreach case_dir [lsort [glob -type d -directory $cases *]] {
  set name [file tail $case_dir]
  set run [file join $work $name]
  overlay [file join $cases clean] $run
  overlay $case_dir $run
  if {[file exists [file join $case_dir remove]]} {
    foreach path [read_text [file join $case_dir remove]] { file delete [file join $run $path] }
  }

  set expected [string trim [read_text [file join $case_dir expected]]]
  set status [catch {exec tclsh [file join $root flow figures.tcl] [file join $run logs] \
                       [file join $run reports] [file join $run results] 2>@1} output]
  set output [string trim $output]
  if {[string match "fail *" $expected]} {
    set ok [expr {$status != 0 && [string first [string range $expected 5 end] $output] >= 0}]
  } else {
    set ok [expr {$status == 0 && $output eq $expected}]
  }
  if {$ok} {
    puts "PASS $name"
  } else {
    puts "FAIL $name: [string map [list \n {; }] $output]"
    incr failures
  }
}

puts "failures = $failures"
exit [expr {$failures > 0}]
