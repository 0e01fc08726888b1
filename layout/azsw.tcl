# Auto-zero switches S_azn and S_azx, drawn with the kit's Magic device generators

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout helpers.tcl]

load azsw
box 0 0 0 0

set pitch 1.0
set strip 0.6
set x_left -1.5
set gap 3.0

# Each switch is one row of three fingers: two for the switch, sharing its
# outer terminal, and its one-finger dummy on the far end.
#   name device width strap-nets {stripe nets} {gate nets}
set switches {
    sn sg13_hv_nmos 2   {n vcm}    {n vcm n n}    {azn azn azn_b}
    sx sg13_hv_nmos 3   {x vint}   {x vint x x}   {azx azx azx_b}
    pn sg13_hv_pmos 0.5 {n vcm}    {n vcm n n}    {azn_b azn_b azn}
    px sg13_hv_pmos 1   {x vint}   {x vint x x}   {azx_b azx_b azx}
}
set gate_straps {sn {azn azn_b} sx {azx azx_b} pn {azn azn_b} px {azx azx_b}}

# rows: NMOS pair above the substrate strip, PMOS pair in the well above
proc place_pair {names y} {
    global switches gap pitch strip rows
    set x 0
    foreach name $names {
        set spec [lrange $switches [expr {[lsearch $switches $name]}] [expr {[lsearch $switches $name] + 5}]]
        lassign $spec - device width
        dict set rows $name [draw::row x$name $device $x [expr {$y + $strip + 2.5 * $pitch}] $width 0.5 3]
        set x [expr {[lindex [dict get $rows $name bbox] 2] + $gap}]
    }
}

set rows {}
place_pair {sn sx} 0
set nmos_top [expr {max([dict get $rows sn pad_top], [dict get $rows sx pad_top]) + 2.8 * $pitch}]
set pmos_y [expr {$nmos_top + $strip + 3.0}]
place_pair {pn px} $pmos_y

# straps: terminals below each row, gates above
set taps {}
set straps {}
foreach {name device width nets stripe_nets gate_nets} $switches {
    set row [dict get $rows $name]
    foreach net $nets level {1 2} {
        set y [expr {[dict get $row bottom] - $level * $pitch}]
        dict set straps $name $net $y
        dict lappend taps $net $y
    }
    foreach net [dict get $gate_straps $name] level {1 2} {
        set y [expr {[dict get $row pad_top] + $level * $pitch}]
        dict set straps $name $net $y
        dict lappend taps $net $y
    }
    foreach net $stripe_nets k {0 1 2 3} {
        draw::drop $row $k [dict get $straps $name $net]
    }
    foreach net $gate_nets k {0 1 2} {
        draw::rise $row $k [dict get $straps $name $net]
    }
}

# substrate ring round the NMOS rows, well ring round the PMOS rows
set right [expr {max([lindex [dict get $rows sx bbox] 2], [lindex [dict get $rows px bbox] 2]) + 1.5}]
draw::tie p [expr {$x_left - $strip}] 0 $right $strip
draw::tie p [expr {$x_left - $strip}] $nmos_top $right [expr {$nmos_top + $strip}]
draw::tie p [expr {$x_left - $strip}] 0 $x_left $nmos_top
draw::tie p [expr {$right - $strip}] 0 $right $nmos_top
set pmos_top [expr {max([dict get $rows pn pad_top], [dict get $rows px pad_top]) + 2.8 * $pitch + $strip}]
draw::tie n [expr {$x_left - $strip}] $pmos_y $right [expr {$pmos_y + $strip}]
draw::tie n [expr {$x_left - $strip}] [expr {$pmos_top - $strip}] $right $pmos_top
draw::tie n [expr {$x_left - $strip}] $pmos_y $x_left $pmos_top
draw::tie n [expr {$right - $strip}] $pmos_y $right $pmos_top
draw::rect nwell [expr {$x_left - $strip - 0.7}] [expr {$pmos_y - 0.7}] [expr {$right + 0.7}] [expr {$pmos_top + 0.7}]

# trunks: S_azn nets on the left, S_azx nets on the right
set columns [list n -4 vcm -6 azn -8 azn_b -10 \
    x [expr {$right + 2.5}] vint [expr {$right + 4.5}] azx [expr {$right + 6.5}] azx_b [expr {$right + 8.5}]]
set low [expr {-$strip}]
foreach {name device width nets stripe_nets gate_nets} $switches {
    set row [dict get $rows $name]
    set first [expr {[lindex [dict get $row stripes] 0] - 0.5}]
    set last [expr {[lindex [dict get $row stripes] end] + 0.5}]
    dict for {net y} [dict get $straps $name] {
        set column [dict get $columns $net]
        if {$column < 0} {
            draw::strap $y [expr {$column - 0.6}] $last
        } else {
            draw::strap $y $first [expr {$column + 0.6}]
        }
    }
}
dict for {net column} $columns {
    set ys [lsort -real [dict get $taps $net]]
    draw::trunk $column $low [expr {[lindex $ys end] + 0.6}] $ys
}

# ports, in the schematic's order
set index 1
foreach net {n x vint vcm azn azn_b azx azx_b} {
    set column [dict get $columns $net]
    draw::pin $net $index metal3 [expr {$column - 0.5}] $low [expr {$column + 0.5}] [expr {$low + 1.0}]
    incr index
}
draw::pin avdd 9 metal1 [expr {$x_left - $strip}] [expr {$pmos_top - $strip}] [expr {$x_left + 2.0}] $pmos_top
draw::pin avss 10 metal1 [expr {$x_left - $strip}] 0 [expr {$x_left + 2.0}] $strip

select top cell
writeall force
file mkdir [file join $root build gds]
gds write [file join $root build gds azsw.gds]
quit -noprompt
