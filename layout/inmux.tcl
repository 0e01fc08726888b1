# Input mux: three transmission gates with their interlocked RC drivers, drawn with the kit's Magic device generators

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout helpers.tcl]

load inmux
box 0 0 0 0

set pitch 1.0
set strip 0.6
set x_left -1.5
set low [expr {-$strip}]
set block_width 32.0

#   key source phase complement, and the two other gates in the order of the schematic
set blocks {
    in  vin   s_in  s_in_b  {ref cm}
    ref vrefn s_ref s_ref_b {cm in}
    cm  vcm   s_cm  s_cm_b  {in ref}
}
set gate_level {in 1 ref 2 cm 3}

# NMOS rows: stack (other gate, other gate, phase), inverter, gate; four terminal straps below
set n_row_y [expr {$strip + 5.5 * $pitch - 0.3}]
set rows {}
set index 0
foreach {key source phase complement others} $blocks {
    set x0 [expr {$index * $block_width}]
    dict set rows $key x_s [expr {$x0 + 1.0}]
    dict set rows $key nstack [draw::row xns_$key sg13_hv_nmos [expr {$x0 + 3.5}] $n_row_y 1 0.45 3]
    set x [expr {[lindex [dict get $rows $key nstack bbox] 2] + 2.0}]
    dict set rows $key ninv [draw::row xnv_$key sg13_hv_nmos $x $n_row_y 0.5 0.45 1]
    set x_tg [expr {[lindex [dict get $rows $key ninv bbox] 2] + 2.0}]
    dict set rows $key ntg [draw::row xnt_$key sg13_hv_nmos $x_tg $n_row_y 1.5 0.45 1]
    dict set rows $key x_inv $x
    dict set rows $key x_tg $x_tg
    incr index
}
set n_bottom 1e9
set n_pad_top -1e9
dict for {key row} $rows {
    foreach part {nstack ninv ntg} {
        set n_bottom [expr {min($n_bottom, [dict get $row $part bottom])}]
        set n_pad_top [expr {max($n_pad_top, [dict get $row $part pad_top])}]
    }
}
proc n_term {level} {
    global n_bottom pitch
    return [expr {$n_bottom - $level * $pitch}]
}
proc n_gate {level} {
    global n_pad_top pitch
    return [expr {$n_pad_top + $level * $pitch}]
}

# PMOS rows above, in one well: pull-ups (phase, other, other), inverter, gate
set n_top [expr {[n_gate 4] + 1.0}]
set pmos_y [expr {$n_top + $strip + 3.0}]
set p_row_y [expr {$pmos_y + $strip + 5.5 * $pitch - 0.3}]
foreach {key source phase complement others} $blocks {
    set x0 [expr {[lindex [dict get $rows $key nstack bbox] 0]}]
    dict set rows $key pup [draw::row xpu_$key sg13_hv_pmos $x0 $p_row_y 2 0.45 3]
    dict set rows $key pinv [draw::row xpv_$key sg13_hv_pmos [dict get $rows $key x_inv] $p_row_y 1 0.45 1]
    dict set rows $key ptg [draw::row xpt_$key sg13_hv_pmos [dict get $rows $key x_tg] $p_row_y 3 0.45 1]
}
set p_bottom 1e9
set p_pad_top -1e9
set devices_right -1e9
dict for {key row} $rows {
    foreach part {pup pinv ptg} {
        set p_bottom [expr {min($p_bottom, [dict get $row $part bottom])}]
        set p_pad_top [expr {max($p_pad_top, [dict get $row $part pad_top])}]
    }
}
proc p_term {level} {
    global p_bottom pitch
    return [expr {$p_bottom - $level * $pitch}]
}
proc p_gate {level} {
    global p_pad_top pitch
    return [expr {$p_pad_top + $level * $pitch}]
}

# trunk columns right of each gate: source, inverter output, stack top, gate node
foreach {key source phase complement others} $blocks {
    set right [expr {max([lindex [dict get $rows $key ntg bbox] 2], [lindex [dict get $rows $key ptg bbox] 2])}]
    dict set rows $key x_src [expr {$right + 2.0}]
    dict set rows $key x_n [expr {$right + 4.0}]
    dict set rows $key x_n1 [expr {$right + 6.0}]
    dict set rows $key x_g [expr {$right + 8.0}]
}
set x_u [expr {[dict get $rows cm x_g] + 2.0}]

# The last cap stands past U's trunk, so the rings reach beyond it: four bars, their gap and
# the cap itself right of the gate node's trunk.
set right_edge [expr {max($x_u + 2.0, [dict get $rows cm x_g] + 2.5 + 4 * 2.5 + 2.0 + 10.5 + 2.0)}]

# device terminals and gates onto their straps
set taps {}
foreach {key source phase complement others} $blocks {
    lassign $others first second
    set row [dict get $rows $key]
    set stack [dict get $row nstack]
    set ninv [dict get $row ninv]
    set ntg [dict get $row ntg]
    set pup [dict get $row pup]
    set pinv [dict get $row pinv]
    set ptg [dict get $row ptg]

    draw::drop $stack 0 [n_term 1]
    draw::drop_to_tie $stack 3 $strip
    draw::rise $stack 0 [n_gate [dict get $gate_level $first]]
    draw::rise $stack 1 [n_gate [dict get $gate_level $second]]
    draw::rise $stack 2 [n_gate 4]
    draw::drop $ninv 0 [n_term 2]
    draw::drop_to_tie $ninv 1 $strip
    draw::rise $ninv 0 [n_gate [dict get $gate_level $key]]
    draw::drop $ntg 0 [n_term 3]
    draw::drop $ntg 1 [n_term 4]
    draw::rise $ntg 0 [n_gate 4]

    set well_top [expr {$pmos_y + $strip}]
    draw::drop_to_tie $pup 0 $well_top
    draw::drop $pup 1 [p_term 1]
    draw::drop_to_tie $pup 2 $well_top
    draw::drop $pup 3 [p_term 1]
    draw::rise $pup 0 [p_gate 4]
    draw::rise $pup 1 [p_gate [dict get $gate_level $first]]
    draw::rise $pup 2 [p_gate [dict get $gate_level $second]]
    draw::drop $pinv 0 [p_term 2]
    draw::drop_to_tie $pinv 1 $well_top
    draw::rise $pinv 0 [p_gate [dict get $gate_level $key]]
    draw::drop $ptg 0 [p_term 3]
    draw::drop $ptg 1 [p_term 4]
    draw::rise $ptg 0 [p_gate [dict get $gate_level $key]]

    # local straps
    set x_s [dict get $row x_s]
    draw::strap [n_gate 4] [expr {$x_s - 0.6}] [expr {[lindex [dict get $stack gates] 2] + 0.5}]
    draw::strap [p_gate 4] [expr {$x_s - 0.6}] [expr {[lindex [dict get $pup gates] 0] + 0.5}]
    draw::strap [n_gate 4] [expr {[lindex [dict get $ntg gates] 0] - 0.5}] [expr {[dict get $row x_n] + 0.6}]
    draw::strap [n_term 1] [expr {[lindex [dict get $stack stripes] 0] - 0.5}] [expr {[dict get $row x_n1] + 0.6}]
    draw::strap [n_term 2] [expr {[lindex [dict get $ninv stripes] 0] - 0.5}] [expr {[dict get $row x_n] + 0.6}]
    draw::strap [n_term 3] [expr {[lindex [dict get $ntg stripes] 0] - 0.5}] [expr {[dict get $row x_src] + 0.6}]
    draw::strap [p_term 1] [expr {[lindex [dict get $pup stripes] 1] - 0.5}] [expr {[dict get $row x_g] + 0.6}]
    draw::strap [p_term 2] [expr {[lindex [dict get $pinv stripes] 0] - 0.5}] [expr {[dict get $row x_n] + 0.6}]
    draw::strap [p_term 3] [expr {[lindex [dict get $ptg stripes] 0] - 0.5}] [expr {[dict get $row x_src] + 0.6}]

    dict set taps $key s [list [n_gate 4] [p_gate 4]]
    dict set taps $key n [list [n_term 2] [n_gate 4] [p_term 2]]
    dict set taps $key src [list [n_term 3] [p_term 3]]
    set level [dict get $gate_level $key]
    dict set taps $key g [list [p_term 1] [n_gate $level] [p_gate $level]]
}

# gate nodes and U across the three blocks
set first_x [expr {[dict get $rows in x_s] - 0.6}]
set last_g [expr {[dict get $rows cm x_g] + 0.6}]
foreach level {1 2 3} {
    draw::strap [n_gate $level] $first_x $last_g
    draw::strap [p_gate $level] $first_x $last_g
}
set first_u [expr {[lindex [dict get $rows in ntg stripes] 1] - 0.5}]
draw::strap [n_term 4] $first_u [expr {$x_u + 0.6}]
draw::strap [p_term 4] $first_u [expr {$x_u + 0.6}]

# substrate ring round the NMOS rows, well ring round the PMOS rows
draw::tie p [expr {$x_left - $strip}] 0 $right_edge $strip
draw::tie p [expr {$x_left - $strip}] $n_top $right_edge [expr {$n_top + $strip}]
draw::tie p [expr {$x_left - $strip}] 0 $x_left $n_top
draw::tie p [expr {$right_edge - $strip}] 0 $right_edge $n_top
set pmos_top [expr {[p_gate 4] + 1.0 + $strip}]
draw::tie n [expr {$x_left - $strip}] $pmos_y $right_edge [expr {$pmos_y + $strip}]
draw::tie n [expr {$x_left - $strip}] [expr {$pmos_top - $strip}] $right_edge $pmos_top
draw::tie n [expr {$x_left - $strip}] $pmos_y $x_left $pmos_top
draw::tie n [expr {$right_edge - $strip}] $pmos_y $right_edge $pmos_top
draw::rect nwell [expr {$x_left - $strip - 0.7}] [expr {$pmos_y - 0.7}] [expr {$right_edge + 0.7}] [expr {$pmos_top + 0.7}]

# Each driver's rhigh and cap above the well, right of its gate node's trunk. The rhigh is four
# 16.5 um bars in series, so that it fits beside the cap, and the bars run stack top, up, down,
# up, down to the gate node, so both ends sit at the bottom.
set r_y [expr {$pmos_top + 3.0}]
set r_top -1e9
foreach {key source phase complement others} $blocks {
    set x_g [dict get $rows $key x_g]
    set bars {}
    foreach bar {0 1 2 3} {
        lappend bars [draw::resistor xr${bar}_$key [expr {$x_g + 2.5 + 2.5 * $bar}] $r_y 0.5 16.5]
    }
    set r_top [expr {max($r_top, [lindex [dict get [lindex $bars 0] bbox] 3])}]
    foreach {from to end} {0 1 top 1 2 bottom 2 3 top} {
        lassign [dict get [lindex $bars $from] $end] x1 y
        lassign [dict get [lindex $bars $to] $end] x2
        draw::rect m2 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
    }
    lassign [dict get [lindex $bars 0] bottom] x y_end
    draw::rect m2 [expr {[dict get $rows $key x_n1] - 0.5}] [expr {$y_end - 0.25}] [expr {$x + 0.2}] [expr {$y_end + 0.25}]
    dict lappend taps $key n1 $y_end
    lassign [dict get [lindex $bars 3] bottom] x
    draw::stack 2 3 $x $y_end 0.2
    draw::rect m3 [expr {$x_g - 0.5}] [expr {$y_end - 0.25}] [expr {$x + 0.2}] [expr {$y_end + 0.25}]
    dict set rows $key r_end $y_end
    dict set rows $key bars_right [lindex [dict get [lindex $bars 3] bbox] 2]
}

# caps beside the bars: bottom plate onto the well ring, top plate onto the gate node
foreach {key source phase complement others} $blocks {
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim xc_$key w 10 l 10
    select cell xc_$key
    move to [draw::grid [expr {[dict get $rows $key bars_right] + 2.0}]]um [draw::grid $r_y]um
    lassign [box values] x1 y1 x2 y2
    select clear
    set x_middle [expr {($x1 + $x2) / 2.0}]
    set y_middle [expr {($y1 + $y2) / 2.0}]
    draw::stack 1 5 $x_middle [expr {$pmos_top - $strip / 2.0}] 0.3
    draw::rect m5 [expr {$x_middle - 2.0}] [expr {$pmos_top - $strip}] [expr {$x_middle + 2.0}] [expr {$y1 + 2.0}]
    set x_g [dict get $rows $key x_g]
    draw::stack 3 5 $x_g $y_middle 1.0
    draw::via via5 $x_g $y_middle 0.5
    draw::rect m6 [expr {$x_g - 1.0}] [expr {$y_middle - 1.0}] [expr {$x_middle + 1.0}] [expr {$y_middle + 1.0}]
    dict set rows $key cap_middle $y_middle
    set r_top [expr {max($r_top, $y2)}]
}

# substrate strip over the passives
set top [expr {$r_top + 2.0}]
draw::tie p [expr {$x_left - $strip}] $top $right_edge [expr {$top + $strip}]

# trunks
foreach {key source phase complement others} $blocks {
    set row [dict get $rows $key]
    set ys [lsort -real [dict get $taps $key s]]
    draw::trunk [dict get $row x_s] $low [expr {[lindex $ys end] + 0.6}] $ys
    set ys [lsort -real [dict get $taps $key n]]
    draw::trunk [dict get $row x_n] [expr {[lindex $ys 0] - 0.6}] [expr {[lindex $ys end] + 0.6}] $ys
    set ys [lsort -real [dict get $taps $key src]]
    draw::trunk [dict get $row x_src] $low [expr {[lindex $ys end] + 0.6}] $ys
    set ys [lsort -real [list [n_term 1] {*}[dict get $taps $key n1]]]
    draw::trunk [dict get $row x_n1] [expr {[lindex $ys 0] - 0.6}] [expr {[lindex $ys end] + 0.6}] $ys
    set ys [lsort -real [dict get $taps $key g]]
    draw::trunk [dict get $row x_g] [expr {[lindex $ys 0] - 0.6}] [expr {[dict get $row cap_middle] + 1.0}] $ys
}
set ys [lsort -real [list [n_term 4] [p_term 4]]]
draw::trunk $x_u $low [expr {[lindex $ys end] + 0.6}] $ys

# ports, in the schematic's order; the complements are not used inside and get pads of their own
set index 1
foreach {key source phase complement others} $blocks {
    set x [dict get $rows $key x_src]
    draw::pin $source $index metal3 [expr {$x - 0.5}] $low [expr {$x + 0.5}] [expr {$low + 1.0}]
    incr index
}
draw::pin u $index metal3 [expr {$x_u - 0.5}] $low [expr {$x_u + 0.5}] [expr {$low + 1.0}]
incr index
foreach {key source phase complement others} $blocks {
    set x [dict get $rows $key x_s]
    draw::pin $phase $index metal3 [expr {$x - 0.5}] $low [expr {$x + 0.5}] [expr {$low + 1.0}]
    incr index
    draw::rect m3 [expr {$x - 0.5}] [expr {$low - 2.0}] [expr {$x + 0.5}] [expr {$low - 1.0}]
    draw::pin $complement $index metal3 [expr {$x - 0.5}] [expr {$low - 2.0}] [expr {$x + 0.5}] [expr {$low - 1.0}]
    incr index
}
draw::pin avdd $index metal1 [expr {$x_left - $strip}] [expr {$pmos_top - $strip}] [expr {$x_left + 2.0}] $pmos_top
incr index
draw::pin avss $index metal1 [expr {$x_left - $strip}] 0 [expr {$x_left + 2.0}] $strip

select top cell
writeall force
# Write the GDS once, because a second write in the same session loses the rhigh's pSD.
file mkdir [file join $root build gds]
gds write [file join $root build gds inmux.gds]
quit -noprompt
