# Comparator preamplifier, drawn with the kit's Magic device generators

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout helpers.tcl]

load preamp
box 0 0 0 0

# metal2 strap pitch and the tie strip width
set pitch 1.0
set strip 0.6
set x_left -1.5

# Trunk columns left of the rows. The tail trunk sits between the two gate
# trunks, and vbn leaves upwards past the PMOS, clear of both inputs.
set x_inn -4
set x_tail -6
set x_inp -8
set x_vbn -10
set x_pref -12
set low [expr {-$strip}]


# Ratio cell: tail MT (XM3, 16 fingers and a dummy at each end), RB and the
# diode MA (XM9) side by side. Straps below: tail, sdeg, gref.
set t_bottom [expr {$strip + 3.5 * $pitch}]
set tail [draw::row xt sg13_hv_nmos 0 [expr {$t_bottom - 0.3}] 10 2 18]
set y_tail [expr {[dict get $tail bottom] - $pitch}]
set y_sdeg [expr {[dict get $tail bottom] - 2 * $pitch}]
set y_gref [expr {[dict get $tail bottom] - 3 * $pitch}]
set y_gate [expr {[dict get $tail pad_top] + $pitch}]
for {set k 0} {$k <= 18} {incr k} {
    if {$k % 2 == 0 && $k != 0 && $k != 18} {
        draw::drop $tail $k $y_tail
    } else {
        draw::drop $tail $k $y_sdeg
    }
}
for {set k 1} {$k <= 16} {incr k} {
    draw::rise $tail $k $y_gate
}
draw::tie_gate $tail 0 left
draw::tie_gate $tail 17 right

set x_rb [expr {[lindex [dict get $tail bbox] 2] + 2.0}]
set rb [draw::resistor xrb $x_rb [expr {[dict get $tail bottom] + 1.0}] 1 5.2]
lassign [dict get $rb bottom] x_rb_mid y_rb_bottom
lassign [dict get $rb top] - y_rb_top
draw::rect m2 [expr {$x_rb_mid - 0.25}] [expr {$y_sdeg - 0.25}] [expr {$x_rb_mid + 0.25}] [expr {$y_rb_bottom + 0.2}]

set x_ma [expr {[lindex [dict get $rb bbox] 2] + 2.5}]
set diode [draw::row x9 sg13_hv_nmos $x_ma [expr {$t_bottom - 0.3}] 20 2 1]
set y_ma_gate [expr {[dict get $diode pad_top] + $pitch}]
draw::drop $diode 0 $y_gref
draw::drop_to_tie $diode 1 $strip
draw::rise $diode 0 $y_ma_gate

set band_top [expr {$y_ma_gate + 1.0}]
set ratio_top $band_top
set nmos_right [expr {[lindex [dict get $diode bbox] 2] + 1.5}]

# right trunks, gref between the outputs, then the capacitors and the load resistors
set x_outp [expr {$nmos_right + 2.0}]
set x_gref [expr {$nmos_right + 4.0}]
set x_outn [expr {$nmos_right + 6.0}]

# input pair rows, common centroid: A is XM1 (inp, outn), B is XM2 (inn, outp)
# Below each row the tail strap sits between the two drain straps, and the
# second row swaps which drain and which gate run nearest.
set patterns {ABBA BAAB}
set near_nets {B A}
set pair_rows {}
set index 0
foreach pattern $patterns near $near_nets {
    set strip_y $band_top
    set bottom [expr {$strip_y + $strip + 3.5 * $pitch}]
    set row [draw::row xp$index sg13_hv_nmos 0 [expr {$bottom - 0.3}] 10 2 10]
    set y_near [expr {[dict get $row bottom] - $pitch}]
    set y_tail_row [expr {[dict get $row bottom] - 2 * $pitch}]
    set y_far [expr {[dict get $row bottom] - 3 * $pitch}]
    set y_gate_near [expr {[dict get $row pad_top] + $pitch}]
    set y_gate_far [expr {[dict get $row pad_top] + 2 * $pitch}]
    if {$near eq "A"} {
        lassign [list $y_near $y_far $y_gate_near $y_gate_far] y_outn y_outp y_inp y_inn
    } else {
        lassign [list $y_far $y_near $y_gate_far $y_gate_near] y_outn y_outp y_inp y_inn
    }
    foreach k {0 1 3 5 7 9 10} {
        draw::drop $row $k $y_tail_row
    }
    draw::tie_gate $row 0 left
    draw::tie_gate $row 9 right
    for {set pair 0} {$pair < 4} {incr pair} {
        set first [expr {2 * $pair + 1}]
        if {[string index $pattern $pair] eq "A"} {
            draw::drop $row [expr {$first + 1}] $y_outn
            set y_in $y_inp
        } else {
            draw::drop $row [expr {$first + 1}] $y_outp
            set y_in $y_inn
        }
        draw::rise $row $first $y_in
        draw::rise $row [expr {$first + 1}] $y_in
    }
    dict set row straps [list $y_tail_row $y_outn $y_outp $y_inp $y_inn]
    dict set row strip $strip_y
    lappend pair_rows $row
    set band_top [expr {$y_gate_far + 1.0}]
    incr index
}

# reference sink XM6 and the clamp XM4 XM5; straps below: outp, outn, pref.
# pref runs lowest, beside the tie strip, and the gate straps take the
# outputs in the other order, so that each output has one strap nearest.
set small_strip $band_top
set bottom [expr {$small_strip + $strip + 3.5 * $pitch}]
set sink [draw::row x6 sg13_hv_nmos 0 [expr {$bottom - 0.3}] 4 2 1]
set clamp_n [draw::row x4 sg13_hv_nmos 8 [expr {$bottom - 0.3}] 2 1 1]
set x5 [expr {[lindex [dict get $clamp_n bbox] 2] + 3.0}]
set clamp_p [draw::row x5 sg13_hv_nmos $x5 [expr {$bottom - 0.3}] 2 1 1]
set s_outp [expr {[dict get $sink bottom] - $pitch}]
set s_outn [expr {[dict get $sink bottom] - 2 * $pitch}]
set s_pref [expr {[dict get $sink bottom] - 3 * $pitch}]
set s_vbn [expr {[dict get $sink pad_top] + $pitch}]
set s_gate_outn [expr {[dict get $clamp_n pad_top] + $pitch}]
set s_gate_outp [expr {[dict get $clamp_n pad_top] + 2 * $pitch}]
draw::drop $sink 0 $s_pref
draw::drop_to_tie $sink 1 [expr {$small_strip + $strip}]
draw::rise $sink 0 $s_vbn
draw::drop $clamp_n 0 $s_outn
draw::drop $clamp_n 1 $s_outp
draw::rise $clamp_n 0 $s_gate_outn
draw::drop $clamp_p 0 $s_outp
draw::drop $clamp_p 1 $s_outn
draw::rise $clamp_p 0 $s_gate_outp
set band_top [expr {max($s_vbn, $s_gate_outp) + 1.0}]

# substrate ties: ring and one strip under each band
set nmos_top [expr {$band_top + $strip}]
draw::tie p [expr {$x_left - $strip}] $band_top $nmos_right $nmos_top
draw::tie p [expr {$x_left - $strip}] 0 $x_left $nmos_top
draw::tie p [expr {$nmos_right - $strip}] 0 $nmos_right $nmos_top
foreach strip_y [list $ratio_top [dict get [lindex $pair_rows 1] strip] $small_strip] {
    draw::tie p $x_left $strip_y [expr {$nmos_right - $strip}] [expr {$strip_y + $strip}]
}

# The far gate strap of one pair row would otherwise face the far drain
# strap of the next, which couples one half's gate to the other half's drain.
foreach strip_y [list $ratio_top [dict get [lindex $pair_rows 1] strip] $small_strip] {
    draw::shield $x_left [expr {$nmos_right - $strip}] $strip_y [expr {$strip_y + $strip}]
}

# PMOS mirror XM7 XM8 in one well ring; straps below: pref, gref
set pmos_y [expr {$nmos_top + 3.0}]
set p_bottom [expr {$pmos_y + $strip + 2.5 * $pitch}]
set mirror_in [draw::row x7 sg13_hv_pmos 0 [expr {$p_bottom - 0.3}] 4 4 1]
set x8 [expr {[lindex [dict get $mirror_in bbox] 2] + 3.0}]
set mirror_out [draw::row x8 sg13_hv_pmos $x8 [expr {$p_bottom - 0.3}] 4 4 1]
set p_pref [expr {[dict get $mirror_in bottom] - $pitch}]
set p_gref [expr {[dict get $mirror_in bottom] - 2 * $pitch}]
set p_gate [expr {[dict get $mirror_in pad_top] + $pitch}]
draw::drop $mirror_in 0 $p_pref
draw::drop $mirror_out 0 $p_gref
foreach row [list $mirror_in $mirror_out] {
    draw::drop_to_tie $row 1 [expr {$pmos_y + $strip}]
    draw::rise $row 0 $p_gate
}
set pmos_right [expr {[lindex [dict get $mirror_out bbox] 2] + 1.5}]
set pmos_top [expr {$p_gate + 1.0 + $strip}]
draw::tie n [expr {$x_left - $strip}] $pmos_y $pmos_right [expr {$pmos_y + $strip}]
draw::tie n [expr {$x_left - $strip}] [expr {$pmos_top - $strip}] $pmos_right $pmos_top
draw::tie n [expr {$x_left - $strip}] $pmos_y $x_left $pmos_top
draw::tie n [expr {$pmos_right - $strip}] $pmos_y $pmos_right $pmos_top
draw::rect nwell [expr {$x_left - $strip - 0.7}] [expr {$pmos_y - 0.7}] [expr {$pmos_right + 0.7}] [expr {$pmos_top + 0.7}]

# output capacitors right of the trunks, bottom plates joined and onto the substrate strip
set cap_x [expr {$x_outn + 3.0}]
set caps {}
foreach name {xc1 xc2} level {0 1} {
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w 14 l 14
    select cell $name
    set size [box values]
    set cap_size [expr {[lindex $size 3] - [lindex $size 1]}]
    move to [draw::grid $cap_x]um [draw::grid [expr {4.0 + $level * ($cap_size + 3.0)}]]um
    lappend caps [box values]
    select clear
}
foreach cap $caps net_x [list $x_outn $x_outp] {
    lassign $cap x1 y1 x2 y2
    set y_top [expr {($y1 + $y2) / 2.0}]
    draw::stack 3 5 $net_x $y_top 1.0
    draw::via via5 $net_x $y_top 0.5
    draw::rect m6 [expr {$net_x - 1.0}] [expr {$y_top - 1.0}] [expr {($x1 + $x2) / 2.0 + 1.0}] [expr {$y_top + 1.0}]
}
set cap_right [lindex [lindex $caps 0] 2]
set x_plate [expr {$cap_x + 4.0}]
draw::stack 1 5 $x_plate [expr {$strip / 2.0}] 0.3
draw::rect m5 [expr {$x_plate - 2.0}] 0 [expr {$x_plate + 2.0}] [expr {[lindex [lindex $caps 1] 1] + 2.0}]

# Loads XR1 XR2 between two dummies, all four the same way up, in their own
# substrate ring. The dummies tie both ends to it.
set x_res [expr {$cap_right + 5.0}]
set y_res 2.5
set loads {}
foreach name {xrd0 xr1 xr2 xrd1} column {0 1 2 3} {
    dict set loads $name [draw::resistor $name [expr {$x_res + 3.0 * $column}] $y_res 1 165]
}
set res_left [expr {$x_res - 2.0}]
set res_right [expr {$x_res + 9.0 + 1.0 + 2.0}]
set res_top [expr {[lindex [dict get $loads xr1 bbox] 3] + 1.5}]
draw::tie p [expr {$x_left - $strip}] 0 [expr {$res_right + $strip}] $strip
draw::tie p [expr {$res_left - $strip}] $res_top [expr {$res_right + $strip}] [expr {$res_top + $strip}]
draw::tie p [expr {$res_left - $strip}] 0 $res_left [expr {$res_top + $strip}]
draw::tie p $res_right 0 [expr {$res_right + $strip}] [expr {$res_top + $strip}]
foreach name {xrd0 xrd1} {
    lassign [dict get $loads $name top] x y
    draw::rect m1 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$res_top + 0.1}]
    lassign [dict get $loads $name bottom] x y
    draw::rect m1 [expr {$x - 0.3}] [expr {$strip - 0.1}] [expr {$x + 0.3}] $y
}

# loads onto the outputs: outn in metal3, outp in metal4 over it
lassign [dict get $loads xr1 bottom] x_r1 y_load
lassign [dict get $loads xr2 bottom] x_r2
draw::stack 2 3 $x_r1 $y_load 0.2
draw::rect m3 [expr {$x_outn - 0.5}] [expr {$y_load - 0.25}] [expr {$x_r1 + 0.2}] [expr {$y_load + 0.25}]
draw::stack 2 4 $x_r2 $y_load 0.2
draw::stack 3 4 $x_outp $y_load 0.3
draw::rect m4 [expr {$x_outp - 0.3}] [expr {$y_load - 0.25}] [expr {$x_r2 + 0.2}] [expr {$y_load + 0.25}]

# loads onto avdd: metal3 from their tops down onto the well ring
lassign [dict get $loads xr1 top] - y_supply
set x_avdd [expr {$pmos_right - 0.3}]
draw::stack 2 3 $x_r1 $y_supply 0.2
draw::stack 2 3 $x_r2 $y_supply 0.2
draw::rect m3 [expr {$x_avdd - 0.5}] [expr {$y_supply - 0.25}] [expr {$x_r2 + 0.2}] [expr {$y_supply + 0.25}]
draw::rect m3 [expr {$x_avdd - 0.5}] [expr {$pmos_top - 0.6}] [expr {$x_avdd + 0.5}] [expr {$y_supply + 0.25}]
draw::stack 1 3 $x_avdd [expr {$pmos_top - 0.3}] 0.3

# RB top onto the substrate strip above the ratio cell
lassign [dict get $rb top] x y
draw::rect m1 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$ratio_top + 0.1}]

# straps
set taps [dict create tail {} inp {} inn {} vbn {} pref {} gref {} outp {} outn {}]
proc strap_left {net y x2} {
    global taps
    upvar #0 x_$net column
    draw::strap $y [expr {$column - 0.6}] $x2
    dict lappend taps $net $y
}
proc strap_right {net y x1} {
    global taps
    upvar #0 x_$net column
    draw::strap $y $x1 [expr {$column + 0.6}]
    dict lappend taps $net $y
}
strap_left tail $y_tail [expr {[lindex [dict get $tail stripes] 16] + 0.5}]
draw::strap $y_sdeg [expr {[lindex [dict get $tail stripes] 0] - 0.5}] [expr {$x_rb_mid + 0.5}]
strap_right gref $y_gref [expr {[lindex [dict get $diode stripes] 0] - 0.5}]
strap_right gref $y_gate [expr {[lindex [dict get $tail gates] 1] - 0.5}]
strap_right gref $y_ma_gate [expr {[lindex [dict get $diode gates] 0] - 0.5}]
foreach row $pair_rows {
    lassign [dict get $row straps] y_tail_row y_outn y_outp y_inp y_inn
    set first [expr {[lindex [dict get $row stripes] 0] - 0.5}]
    set last [expr {[lindex [dict get $row stripes] end] + 0.5}]
    strap_left tail $y_tail_row $last
    strap_left inp $y_inp $last
    strap_left inn $y_inn $last
    strap_right outn $y_outn $first
    strap_right outp $y_outp $first
}
strap_left pref $s_pref [expr {[lindex [dict get $sink stripes] 0] + 0.5}]
strap_left vbn $s_vbn [expr {[lindex [dict get $sink gates] 0] + 0.5}]
strap_right outn $s_outn [expr {[lindex [dict get $clamp_n stripes] 0] - 0.5}]
strap_right outp $s_outp [expr {[lindex [dict get $clamp_n stripes] 1] - 0.5}]
strap_right outn $s_gate_outn [expr {[lindex [dict get $clamp_n gates] 0] - 0.5}]
strap_right outp $s_gate_outp [expr {[lindex [dict get $clamp_p gates] 0] - 0.5}]
strap_left pref $p_pref [expr {[lindex [dict get $mirror_in stripes] 0] + 0.5}]
strap_left pref $p_gate [expr {[lindex [dict get $mirror_out gates] 0] + 0.5}]
strap_right gref $p_gref [expr {[lindex [dict get $mirror_out stripes] 0] - 0.5}]

# trunks
foreach net {tail pref gref} {
    set ys [lsort -real [dict get $taps $net]]
    draw::trunk [set x_$net] [expr {[lindex $ys 0] - 0.6}] [expr {[lindex $ys end] + 0.6}] $ys
}
foreach net {inp inn outp outn} {
    set ys [lsort -real [dict get $taps $net]]
    draw::trunk [set x_$net] $low [expr {[lindex $ys end] + 0.6}] $ys
}
set high [expr {$pmos_top + 1.5}]
set ys [lsort -real [dict get $taps vbn]]
draw::trunk $x_vbn [expr {[lindex $ys 0] - 0.6}] $high $ys

# ports, in the schematic's order
set index 1
foreach net {inp inn outp outn} {
    set x [set x_$net]
    draw::pin $net $index metal3 [expr {$x - 0.5}] $low [expr {$x + 0.5}] [expr {$low + 1.0}]
    incr index
}
draw::pin vbn 5 metal3 [expr {$x_vbn - 0.5}] [expr {$high - 1.0}] [expr {$x_vbn + 0.5}] $high
draw::pin avdd 6 metal1 [expr {$x_left - $strip}] [expr {$pmos_top - $strip}] [expr {$x_left + 2.0}] $pmos_top
draw::pin avss 7 metal1 [expr {$x_left - $strip}] 0 [expr {$x_left + 2.0}] $strip

select top cell
writeall force
# Write the GDS once, because a second write in the same session loses the rhigh's pSD.
file mkdir [file join $root build gds]
gds write [file join $root build gds preamp.gds]
quit -noprompt
