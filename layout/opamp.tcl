# Two-stage Miller op-amp, drawn with the kit's Magic device generators

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout helpers.tcl]

load opamp
box 0 0 0 0

# The deck allows at most 5625 um2 in one MIM (MIM.g), so the schematic's two
# 106 um squares are drawn as four units of the same total area, which LVS
# merges. Magic's generator stops at 30 um a side unless wmax and lmax are raised.
set cap_args {w 75 l 74.9 wmax 75 lmax 75}

# metal2 strap pitch and the tie strip width
set pitch 1.0
set strip 0.6

# Trunk columns left of the rows. Each gate trunk sits beside its own drain
# trunk, and both drains beside the tail, so that the two halves see the same
# neighbours. vbn keeps a free column off inp.
set x_inn -4
set x_d2 -6
set x_tail -8
set x_o1 -10
set x_inp -12
set x_vbn -16
set x_left -1.5

# tail and sinks: MT1 MT2 M71..M76, a dummy finger at each end
set y 0
set t_bottom [expr {$y + $strip + 3 * $pitch}]
set tail [draw::row xt sg13_hv_nmos 0 [expr {$t_bottom - 0.3}] 4 2 10]
set t_tail [expr {[dict get $tail bottom] - $pitch}]
set t_out [expr {[dict get $tail bottom] - 2 * $pitch}]
set t_vbn [expr {[dict get $tail pad_top] + $pitch}]
foreach k {0 1 3 5 7 9 10} {
    draw::drop_to_tie $tail $k [expr {$y + $strip}]
}
draw::drop $tail 2 $t_tail
foreach k {4 6 8} {
    draw::drop $tail $k $t_out
}
for {set k 1} {$k <= 8} {incr k} {
    draw::rise $tail $k $t_vbn
}
draw::tie_gate $tail 0 left
draw::tie_gate $tail 9 right

# nulling resistor beside the sinks, clear of their out strap
box 0 0 0 0
magic::gencell sg13g2::rppd xrz w 0.5 l 6 bar 0 guard 0
select cell xrz
move to 60um [draw::grid [expr {$t_out + 1.0}]]um
set rz_box [box values]
select clear
draw::extblock xrz 0.5 6
set rz_top [draw::label_at xrz R1]
set rz_bottom [draw::label_at xrz R2]
set band_top [expr {max($t_vbn + 1.0, [lindex $rz_box 3] + 1.5)}]

# input pair rows, common centroid: A is M1 (inp, o1), B is M2 (inn, d2)
# Below each row the tail strap sits between the two drain straps, and the
# second row swaps which drain and which gate run nearest, so that the sum
# over both rows is the same for either half. The first row keeps o1 lowest,
# where the nulling resistor meets it.
set patterns {ABBAABBAAB BAABBAABBA}
set near_nets {B A}
set pair_rows {}
set index 0
foreach pattern $patterns near $near_nets {
    set strip_y $band_top
    set bottom [expr {$strip_y + $strip + 3.5 * $pitch}]
    set row [draw::row xp$index sg13_hv_nmos 0 [expr {$bottom - 0.3}] 20 4 22]
    set y_near [expr {[dict get $row bottom] - $pitch}]
    set y_tail [expr {[dict get $row bottom] - 2 * $pitch}]
    set y_far [expr {[dict get $row bottom] - 3 * $pitch}]
    set y_gate_near [expr {[dict get $row pad_top] + $pitch}]
    set y_gate_far [expr {[dict get $row pad_top] + 2 * $pitch}]
    if {$near eq "A"} {
        set y_o1 $y_near
        set y_d2 $y_far
        set y_inp $y_gate_near
        set y_inn $y_gate_far
    } else {
        set y_o1 $y_far
        set y_d2 $y_near
        set y_inp $y_gate_far
        set y_inn $y_gate_near
    }
    for {set k 1} {$k <= 21} {incr k 2} {
        draw::drop $row $k $y_tail
    }
    draw::drop $row 0 $y_tail
    draw::drop $row 22 $y_tail
    draw::tie_gate $row 0 left
    draw::tie_gate $row 21 right
    for {set pair 0} {$pair < 10} {incr pair} {
        set first [expr {2 * $pair + 1}]
        if {[string index $pattern $pair] eq "A"} {
            draw::drop $row [expr {$first + 1}] $y_o1
            draw::rise $row $first $y_inp
            draw::rise $row [expr {$first + 1}] $y_inp
        } else {
            draw::drop $row [expr {$first + 1}] $y_d2
            draw::rise $row $first $y_inn
            draw::rise $row [expr {$first + 1}] $y_inn
        }
    }
    dict set row straps [dict create tail $y_tail o1 $y_o1 d2 $y_d2 inp $y_inp inn $y_inn]
    dict set row strip $strip_y
    lappend pair_rows $row
    set band_top [expr {$y_gate_far + 1.0}]
    incr index
}
set nmos_right [expr {[lindex [dict get $row bbox] 2] + 1.5}]

# substrate ties: ring and one strip under each pair row
set nmos_top [expr {$band_top + $strip}]
draw::tie p [expr {$x_left - $strip}] $y $nmos_right [expr {$y + $strip}]
draw::tie p [expr {$x_left - $strip}] $band_top $nmos_right $nmos_top
draw::tie p [expr {$x_left - $strip}] $y $x_left $nmos_top
draw::tie p [expr {$nmos_right - $strip}] $y $nmos_right $nmos_top
foreach row $pair_rows {
    set strip_y [dict get $row strip]
    draw::tie p $x_left $strip_y [expr {$nmos_right - $strip}] [expr {$strip_y + $strip}]
}

# The far gate strap of one row would otherwise face the far drain strap of
# the next, which couples one half's gate to the other half's drain.
foreach strip_y [list {*}[lmap row $pair_rows {dict get $row strip}] $band_top] {
    draw::shield $x_left [expr {$nmos_right - $strip}] $strip_y [expr {$strip_y + $strip}]
}

# PMOS: mirror M3/M4 as dummy AA BB BB AA dummy (A is M4, B is M3), then M6.
# Four 5 um fingers a side put avdd on the outer stripes of the active
# fingers, so the dummies sit wholly on avdd and load neither drain.
set pmos_y [expr {$nmos_top + 3.0}]
set p_bottom [expr {$pmos_y + $strip + 3.5 * $pitch}]
set mirror [draw::row xm sg13_hv_pmos 0 [expr {$p_bottom - 0.3}] 5 8 10]
set m6_x [expr {[lindex [dict get $mirror bbox] 2] + 3.0}]
set second [draw::row x6 sg13_hv_pmos $m6_x [lindex [dict get $mirror bbox] 1] 10 1 20]
set p_o1 [expr {[dict get $mirror bottom] - $pitch}]
set p_d2 [expr {[dict get $mirror bottom] - 2 * $pitch}]
set p_out [expr {[dict get $mirror bottom] - 3 * $pitch}]
set p_pad_top [expr {max([dict get $mirror pad_top], [dict get $second pad_top])}]
set p_gate_d2 [expr {$p_pad_top + $pitch}]
set p_gate_o1 [expr {$p_pad_top + 2 * $pitch}]
foreach k {2 8} {
    draw::drop $mirror $k $p_o1
}
foreach k {4 6} {
    draw::drop $mirror $k $p_d2
}
foreach k {0 1 3 5 7 9 10} {
    draw::drop_to_tie $mirror $k [expr {$pmos_y + $strip}]
}
for {set k 1} {$k <= 8} {incr k} {
    draw::rise $mirror $k $p_gate_d2
}
draw::tie_gate $mirror 0 left
draw::tie_gate $mirror 9 right
for {set k 0} {$k <= 20} {incr k} {
    if {$k % 2 == 0} {
        draw::drop_to_tie $second $k [expr {$pmos_y + $strip}]
    } else {
        draw::drop $second $k $p_out
    }
}
for {set k 0} {$k < 20} {incr k} {
    draw::rise $second $k $p_gate_o1
}

# well ties and NWell
set pmos_right [expr {[lindex [dict get $second bbox] 2] + 1.5}]
set pmos_top [expr {$p_gate_o1 + 1.0 + $strip}]
draw::tie n [expr {$x_left - $strip}] $pmos_y $pmos_right [expr {$pmos_y + $strip}]
draw::tie n [expr {$x_left - $strip}] [expr {$pmos_top - $strip}] $pmos_right $pmos_top
draw::tie n [expr {$x_left - $strip}] $pmos_y $x_left $pmos_top
draw::tie n [expr {$pmos_right - $strip}] $pmos_y $pmos_right $pmos_top
draw::rect nwell [expr {$x_left - $strip - 0.7}] [expr {$pmos_y - 0.7}] [expr {$pmos_right + 0.7}] [expr {$pmos_top + 0.7}]

# Miller capacitors right of the transistors, plates joined across the gaps
set x_out [expr {max($nmos_right, $pmos_right) + 3.0}]
set cap_x0 [expr {$x_out + 6.0}]
set caps {}
set index 0
foreach column {0 1} {
    foreach level {0 1} {
        box 0 0 0 0
        magic::gencell sg13g2::cap_cmim xcc$index {*}$cap_args
        select cell xcc$index
        set size [box values]
        set cap_size [expr {[lindex $size 2] - [lindex $size 0]}]
        move to [draw::grid [expr {$cap_x0 + $column * ($cap_size + 3.0)}]]um [draw::grid [expr {$y - $strip + $level * ($cap_size + 3.0)}]]um
        lappend caps [box values]
        select clear
        incr index
    }
}
lassign [lindex $caps 0] cap_left cap_bottom
lassign [lindex $caps 3] - - cap_right cap_top
set cap_middle_x [expr {($cap_left + $cap_right) / 2.0}]
set cap_middle_y [expr {($cap_bottom + $cap_top) / 2.0}]
draw::rect m5 [expr {$cap_middle_x - 10}] $cap_bottom [expr {$cap_middle_x + 10}] $cap_top
draw::rect m5 $cap_left [expr {$cap_middle_y - 10}] $cap_right [expr {$cap_middle_y + 10}]
draw::rect m6 [expr {$cap_middle_x - 5}] [expr {$cap_bottom + 20}] [expr {$cap_middle_x + 5}] [expr {$cap_top - 20}]
draw::rect m6 [expr {$cap_left + 20}] [expr {$cap_middle_y - 5}] [expr {$cap_right - 20}] [expr {$cap_middle_y + 5}]

# left trunks
set taps_tail [list $t_tail]
set taps_o1 [list $p_o1 $p_gate_o1]
set taps_d2 [list $p_d2 $p_gate_d2]
set taps_inp {}
set taps_inn {}
foreach row $pair_rows {
    foreach net {tail o1 d2 inp inn} {
        set y_$net [dict get $row straps $net]
    }
    lappend taps_tail $y_tail
    lappend taps_o1 $y_o1
    lappend taps_d2 $y_d2
    lappend taps_inp $y_inp
    lappend taps_inn $y_inn
    set right [expr {[lindex [dict get $row stripes] end] + 0.5}]
    draw::strap $y_tail [expr {$x_tail - 0.6}] $right
    draw::strap $y_o1 [expr {$x_o1 - 0.6}] $right
    draw::strap $y_d2 [expr {$x_d2 - 0.6}] $right
    draw::strap $y_inp [expr {$x_inp - 0.6}] $right
    draw::strap $y_inn [expr {$x_inn - 0.6}] $right
}
draw::strap $t_tail [expr {$x_tail - 0.6}] [expr {[lindex [dict get $tail stripes] 2] + 0.5}]
draw::strap $t_vbn [expr {$x_vbn - 0.6}] [expr {[lindex [dict get $tail gates] 8] + 0.5}]
draw::strap $p_o1 [expr {$x_o1 - 0.6}] [expr {[lindex [dict get $mirror stripes] 8] + 0.5}]
draw::strap $p_d2 [expr {$x_d2 - 0.6}] [expr {[lindex [dict get $mirror stripes] 6] + 0.5}]
draw::strap $p_gate_d2 [expr {$x_d2 - 0.6}] [expr {[lindex [dict get $mirror gates] 8] + 0.5}]
draw::strap $p_gate_o1 [expr {$x_o1 - 0.6}] [expr {[lindex [dict get $second gates] end] + 0.5}]
set low [expr {$y - $strip}]
draw::trunk $x_tail [expr {$t_tail - 0.6}] [expr {[lindex $taps_tail end] + 0.6}] $taps_tail
draw::trunk $x_o1 [expr {[lindex $taps_o1 2] - 0.6}] [expr {$p_gate_o1 + 0.6}] $taps_o1
draw::trunk $x_d2 [expr {[lindex $taps_d2 2] - 0.6}] [expr {$p_gate_d2 + 0.6}] $taps_d2
draw::trunk $x_inp $low [expr {[lindex $taps_inp end] + 0.6}] $taps_inp
draw::trunk $x_inn $low [expr {[lindex $taps_inn end] + 0.6}] $taps_inn
draw::trunk $x_vbn $low [expr {$t_vbn + 0.6}] [list $t_vbn]

# out trunk on the right, onto the bottom plates
set out_left [expr {[lindex [dict get $tail stripes] 4] - 0.5}]
draw::strap $t_out $out_left [expr {$x_out + 0.6}]
draw::strap $p_out [expr {[lindex [dict get $mirror stripes] 0] - 0.5}] [expr {$x_out + 0.6}]
draw::trunk $x_out [expr {$t_out - 0.6}] [expr {$p_out + 0.6}] [list $t_out $p_out]
set y_plate [expr {($t_out + $p_out) / 2.0}]
draw::stack 3 5 $x_out $y_plate 1.0
draw::rect m5 $x_out [expr {$y_plate - 1.0}] [expr {$cap_left + 2.0}] [expr {$y_plate + 1.0}]

# nulling resistor onto o1 and onto the top plates (z)
set y_o1_row [dict get [lindex $pair_rows 0] straps o1]
lassign $rz_top x1 y1
draw::stack 2 3 $x1 $y1 0.2
draw::rect m3 [expr {$x1 - 0.5}] $y1 [expr {$x1 + 0.5}] [expr {$y_o1_row + 0.6}]
draw::via via2 $x1 $y_o1_row
lassign $rz_bottom x2 y2
set x_z [expr {$x_out + 3.0}]
draw::stack 2 4 $x2 $y2 0.2
draw::rect m4 [expr {$x2 - 0.5}] [expr {$y2 - 0.5}] [expr {$x_z + 1.0}] [expr {$y2 + 0.5}]
set y_z [expr {$y_plate - 12.0}]
draw::rect m4 [expr {$x_z - 1.0}] [expr {$y2 - 0.5}] [expr {$x_z + 1.0}] $y_z
draw::stack 4 5 $x_z $y_z 1.0
draw::rect m6 [expr {$x_z - 1.0}] [expr {$y_z - 1.0}] [expr {$cap_left + 10}] [expr {$y_z + 1.0}]
draw::via via5 $x_z $y_z 0.5

# ports, in the schematic's order
draw::pin inp 1 metal3 [expr {$x_inp - 0.5}] $low [expr {$x_inp + 0.5}] [expr {$low + 1.0}]
draw::pin inn 2 metal3 [expr {$x_inn - 0.5}] $low [expr {$x_inn + 0.5}] [expr {$low + 1.0}]
draw::pin out 3 metal3 [expr {$x_out - 0.5}] [expr {$t_out - 0.6}] [expr {$x_out + 0.5}] [expr {$t_out + 0.4}]
draw::pin vbn 4 metal3 [expr {$x_vbn - 0.5}] $low [expr {$x_vbn + 0.5}] [expr {$low + 1.0}]
draw::pin avdd 5 metal1 [expr {$x_left - $strip}] [expr {$pmos_top - $strip}] [expr {$x_left + 2.0}] $pmos_top
draw::pin avss 6 metal1 [expr {$x_left - $strip}] $y [expr {$x_left + 2.0}] [expr {$y + $strip}]

select top cell
writeall force
file mkdir [file join $root build gds]
gds write [file join $root build gds opamp.gds]
quit -noprompt
