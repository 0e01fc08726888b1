# Prints the rows of a signoff sim run (its spec/values.csv) as an RST table for doc/sweeps.rst.
# Usage: tclsh scripts/sweep_table.tcl corners|samples values.csv [row ...]
# corners: one line per corner, one column per row (a range where the corner ran several inputs).
# samples: one line per row with the count, least, greatest, mean and sd over its mismatch samples.

package require csv

lassign $argv mode path
set wanted [lrange $argv 2 end]
if {$mode ni {corners samples} || ![file readable $path]} {
    puts stderr "usage: tclsh scripts/sweep_table.tcl corners|samples values.csv \[row ...\]"
    exit 2
}

set channel [open $path]
gets $channel header
if {$header ne "row,where,value,unit,netlist"} {
    puts stderr "unexpected header in $path: $header"
    exit 2
}
set rows {}
set corners {}
while {[gets $channel line] >= 0} {
    if {$line eq ""} continue
    lassign [csv::split $line] row where value unit
    if {[llength $wanted] && $row ni $wanted} continue
    if {![string is double -strict $value]} {
        puts stderr "not a number for $row at $where: $value"
        exit 2
    }
    set corner [lindex $where 0]
    if {$row ni $rows} {lappend rows $row}
    if {$corner ni $corners} {lappend corners $corner}
    dict lappend values $row,$corner $value
    dict lappend all $row $value
    dict set units $row $unit
}
close $channel
if {![llength $rows]} {
    puts stderr "no rows in $path"
    exit 2
}

proc rule {widths} {
    set cells {}
    foreach width $widths {lappend cells [string repeat = $width]}
    return [join $cells "  "]
}

proc line {widths cells} {
    set out {}
    foreach width $widths cell $cells {lappend out [format "%-*s" $width $cell]}
    return [string trimright [join $out "  "]]
}

proc span {numbers} {
    set sorted [lsort -real $numbers]
    set low [format %.4g [lindex $sorted 0]]
    set high [format %.4g [lindex $sorted end]]
    return [expr {$low eq $high ? $low : "$low to $high"}]
}

if {$mode eq "corners"} {
    set table [list [list corner {*}$rows]]
    foreach corner $corners {
        set cells [list $corner]
        foreach row $rows {
            lappend cells [expr {[dict exists $values $row,$corner] ? [span [dict get $values $row,$corner]] : "-"}]
        }
        lappend table $cells
    }
} else {
    set table [list {row unit samples least greatest mean sd}]
    foreach row $rows {
        set numbers [dict get $all $row]
        set count [llength $numbers]
        set sum 0.0
        foreach number $numbers {set sum [expr {$sum + $number}]}
        set mean [expr {$sum / $count}]
        set squares 0.0
        foreach number $numbers {set squares [expr {$squares + ($number - $mean) ** 2}]}
        set sd [expr {$count > 1 ? sqrt($squares / ($count - 1)) : 0.0}]
        set sorted [lsort -real $numbers]
        lappend table [list $row [dict get $units $row] $count [format %.4g [lindex $sorted 0]] \
            [format %.4g [lindex $sorted end]] [format %.4g $mean] [format %.3g $sd]]
    }
}

set widths {}
foreach column [lindex $table 0] {lappend widths 0}
foreach cells $table {
    set index 0
    foreach cell $cells {
        lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
        incr index
    }
}
puts [rule $widths]
puts [line $widths [lindex $table 0]]
puts [rule $widths]
foreach cells [lrange $table 1 end] {puts [line $widths $cells]}
puts [rule $widths]
