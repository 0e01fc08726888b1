# Comparator latch: S_oos, pre-latch stage, StrongARM and SR hold, drawn with the kit's Magic device generators

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout helpers.tcl]

load latch
box 0 0 0 0

# metal2 strap pitch, tie strip width, space between devices in a band
set pitch 1.0
set strip 0.6
set x_left -1.5
set gap 1.2

# StrongARM input pair finger
set sa_w 12
set sa_l 2

# Metal3 trunk columns left of the rings, outermost first. The Coos plates (inp, inn) float on
# 2 pF while the latch decides, and the StrongARM's nodes integrate its input in a nanosecond, so
# any difference between the two sides in what loads or couples onto them is an offset. Each net
# of a pair has an avss shield column on either side, and the two trunks of a pair span the same
# height. The Coos plates take the outer columns, where no other net's strap crosses them. The
# bias vbn, which the preamp and the op-amp share, is kept off S_oos's gate lines by a shield.
set trunk_nets {shield0 inp shield1 inn shield2 vbn vb shield3 oos oos_b shield4 gn shield5 gp shield6 \
    gtail tail shield7 drainp shield8 drainn shield9 setn shield10 resetn shield11 clk clkb clki \
    set reset q qb}
set pairs {inp inn gn gp drainp drainn setn resetn set reset}
set shields [lsearch -all -inline -glob $trunk_nets shield*]
set columns {}
set x_column [expr {$x_left - $strip - 2.5 - 2.0 * ([llength $trunk_nets] - 1)}]
foreach net $trunk_nets {
    dict set columns $net $x_column
    set x_column [expr {$x_column + 2.0}]
}
set taps {}
set low -3.0
set x_shield [expr {[dict get $columns shield0] - 0.5}]

# Place a band of devices left to right above a tie strip at y_strip and strap them. A device is
# {instance model w l nf stripe_nets gate_nets}. The band's own supply goes onto its strip, "-" is
# a stripe left open, and a gate named left or right is a dummy tied to that outer stripe. Straps
# below the band take the order given in below (the first nearest the devices), then the rest;
# an "=" there is a shield strap on the band's supply, tied to the ring's left side. The two
# straps of a pair start and end together.
proc place_band {kind y_strip x_start devices {below {}} {above {}}} {
    global pitch strip gap columns taps pairs x_left x_shield
    set supply [expr {$kind eq "n" ? "avss" : "avdd"}]
    set count 0
    foreach side {below above} {
        set named {}
        foreach net [set $side] {
            if {$net eq "="} {
                set net "=$count"
                incr count
            }
            lappend named $net
        }
        set $side $named
    }
    foreach device $devices {
        lassign $device - - - - - stripe_nets gate_nets
        foreach net $stripe_nets {
            if {$net ni [list $supply -] && $net ni $below} {
                lappend below $net
            }
        }
        foreach net $gate_nets {
            if {$net ni {left right} && $net ni $above} {
                lappend above $net
            }
        }
    }

    # devices, their contact rows level at the band's bottom
    set bottom [expr {$y_strip + $strip + ([llength $below] + 0.5) * $pitch}]
    set offset [expr {$kind eq "n" ? 0.25 : 0.69}]
    set x $x_start
    set rows {}
    set pad_top $bottom
    foreach device $devices {
        lassign $device instance model w l nf
        set row [draw::row $instance $model $x [expr {$bottom - $offset}] $w $l $nf]
        lappend rows $row
        set pad_top [expr {max($pad_top, [dict get $row pad_top])}]
        set x [expr {[lindex [dict get $row bbox] 2] + $gap}]
    }
    set right [expr {$x - $gap}]

    set levels {}
    set level 1
    foreach net $below {
        dict set levels below $net [expr {$bottom - $level * $pitch}]
        incr level
    }
    set level 1
    foreach net $above {
        dict set levels above $net [expr {$pad_top + $level * $pitch}]
        incr level
    }

    # stubs onto the straps, and the right end of each strap
    set ends {}
    foreach device $devices row $rows {
        lassign $device - - - - - stripe_nets gate_nets
        set k 0
        foreach net $stripe_nets {
            set x_stub [lindex [dict get $row stripes] $k]
            if {$net eq $supply} {
                draw::drop_to_tie $row $k [expr {$y_strip + $strip}]
            } elseif {$net ne "-"} {
                draw::drop $row $k [dict get $levels below $net]
                dict set ends below $net $x_stub
            }
            incr k
        }
        set k 0
        foreach net $gate_nets {
            set x_stub [lindex [dict get $row gates] $k]
            if {$net in {left right}} {
                draw::tie_gate $row $k $net
            } else {
                draw::rise $row $k [dict get $levels above $net]
                dict set ends above $net $x_stub
            }
            incr k
        }
    }
    foreach side {below above} {
        foreach {first second} $pairs {
            if {[dict exists $ends $side $first] && [dict exists $ends $side $second]} {
                set end [expr {max([dict get $ends $side $first], [dict get $ends $side $second])}]
                dict set ends $side $first $end
                dict set ends $side $second $end
            }
        }
        dict for {net y} [dict get $levels $side] {
            if {[string index $net 0] eq "="} {
                draw::strap $y $x_shield [expr {$right + 0.5}]
                draw::via via1 [expr {$x_left - $strip / 2.0}] $y
                continue
            }
            set start [dict get $columns $net]
            set index [lsearch $pairs $net]
            if {$index >= 0} {
                set partner [lindex $pairs [expr {$index ^ 1}]]
                set start [expr {min($start, [dict get $columns $partner])}]
            }
            draw::strap $y [expr {$start - 0.6}] [expr {[dict get $ends $side $net] + 0.5}]
            dict lappend taps $net $y
        }
    }
    return [dict create top [expr {$pad_top + [llength $above] * $pitch + 1.0}] right $right]
}


# Stripe and gate nets of one row of a pair, two fingers a letter with a shared drain and a dummy
# at each end. The rows read ABBA and BAAB, so that the pair has one centroid.
proc pair_row {pattern tail a_drain a_gate b_drain b_gate} {
    set stripes [list $tail $tail]
    set gates [list left]
    foreach letter [split $pattern ""] {
        if {$letter eq "A"} {
            lappend stripes $a_drain $tail
            lappend gates $a_gate $a_gate
        } else {
            lappend stripes $b_drain $tail
            lappend gates $b_gate $b_gate
        }
    }
    lappend stripes $tail
    lappend gates right
    return [list $stripes $gates]
}

# NMOS bands from the bottom: S_oos's NMOS halves mirrored, with the pre-latch tail source; the
# pre-latch pair; the StrongARM pair (M1: gp, drainp; M2: gn, drainn) in the same pattern; the
# StrongARM's clocked tail in the middle of the cross-coupled pair, with the set and reset
# buffers mirrored outside it; then the clock buffer and the SR hold. Each pair's straps sit
# between shield straps, and a band that holds a pair has its mirror, where the pair's order is
# swapped, so that neither net has the longer stubs.
set y_strip 0
set bands {}
set band [place_band n $y_strip 0 {
    {xs1 sg13_hv_nmos 1 0.45 1 {inp vb} {oos}}
    {xs3 sg13_hv_nmos 1 0.45 1 {vb inn} {oos}}
    {xgt sg13_hv_nmos 4 2 1 {gtail avss} {vbn}}} \
    {= inp = vb = inn = gtail} {oos = vbn}]
lappend bands [list $y_strip $band]

foreach pattern {ABBA BAAB} index {0 1} order {{= gtail = gn = gp =} {= gtail = gp = gn =}} \
    gate_order {{= inp = inn =} {= inn = inp =}} {
    set y_strip [dict get $band top]
    lassign [pair_row $pattern gtail gn inp gp inn] stripes gates
    set band [place_band n $y_strip 0 [list \
        [list xg$index sg13_hv_nmos 12 2 10 $stripes $gates]] $order $gate_order]
    lappend bands [list $y_strip $band]
}

foreach pattern {ABBA BAAB} index {0 1} order {{= tail = drainp = drainn =} {= tail = drainn = drainp =}} \
    gate_order {{= gp = gn =} {= gn = gp =}} {
    set y_strip [dict get $band top]
    lassign [pair_row $pattern tail drainp gp drainn gn] stripes gates
    set band [place_band n $y_strip 0 [list \
        [list xa$index sg13_hv_nmos $sa_w $sa_l 10 $stripes $gates]] $order $gate_order]
    lappend bands [list $y_strip $band]
}

set y_strip [dict get $band top]
set band [place_band n $y_strip 0 {
    {x12 sg13_hv_nmos 1 0.45 1 {avss set} {setn}}
    {xd0 sg13_hv_nmos 8 0.9 1 {avss avss} {left}}
    {x3 sg13_hv_nmos 8 0.9 1 {drainp setn} {resetn}}
    {x0 sg13_hv_nmos 4 0.45 2 {avss tail avss} {clki clki}}
    {x4 sg13_hv_nmos 8 0.9 1 {resetn drainn} {setn}}
    {xd1 sg13_hv_nmos 8 0.9 1 {avss avss} {right}}
    {x14 sg13_hv_nmos 1 0.45 1 {reset avss} {resetn}}} \
    {= set reset = setn resetn = drainp drainn = tail =} {= setn = clki = resetn =}]
lappend bands [list $y_strip $band]

set y_strip [dict get $band top]
set band [place_band n $y_strip 0 {
    {xb2 sg13_hv_nmos 1 0.45 1 {clkb avss} {clk}}
    {xb4 sg13_hv_nmos 4 0.45 1 {clki avss} {clkb}}
    {x17 sg13_hv_nmos 1 0.45 2 {avss q avss} {reset qb}}
    {x21 sg13_hv_nmos 1 0.45 2 {avss qb avss} {set q}}}]
lappend bands [list $y_strip $band]
set nmos_top [expr {[dict get $band top] + $strip}]

# substrate ring, and a strip under every band
set nmos_right 0
foreach entry $bands {
    set nmos_right [expr {max($nmos_right, [dict get [lindex $entry 1] right])}]
}
set nmos_right [expr {$nmos_right + 1.5}]
draw::tie p [expr {$x_left - $strip}] [dict get [lindex $bands end 1] top] $nmos_right $nmos_top
draw::tie p [expr {$x_left - $strip}] 0 $x_left $nmos_top
draw::tie p [expr {$nmos_right - $strip}] 0 $nmos_right $nmos_top
foreach entry $bands {
    set y [lindex $entry 0]
    draw::tie p [expr {$x_left - $strip}] $y $nmos_right [expr {$y + $strip}]
}

# Metal2 over every strip between two bands, out under the trunks, so that the top strap of one
# band never couples onto the lowest strap of the next. Without it the drainn strap of the
# StrongARM pair put 1.1 fF onto inp and 0.1 fF onto inn.
proc shield_strip {y x1 x2 x_ring} {
    global strip
    draw::rect m2 $x1 $y $x2 [expr {$y + $strip}]
    for {set x [expr {$x_ring + 0.5}]} {$x < $x2 - 0.5} {set x [expr {$x + 3.0}]} {
        draw::via via1 $x [expr {$y + $strip / 2.0}]
    }
}
foreach entry [lrange $bands 1 end] {
    shield_strip [lindex $entry 0] $x_shield $nmos_right [expr {$x_left - $strip}]
}
shield_strip [expr {$nmos_top - $strip}] $x_shield $nmos_right [expr {$x_left - $strip}]

# PMOS bands in one well: S_oos's PMOS halves, mirrored as the NMOS ones; the StrongARM's
# precharge and cross-coupled pair with the set and reset buffers, mirrored about the middle; then
# the clock buffer and the NOR stacks (M15 M16 and M19 M20 as two-finger rows on their shared
# stack node)
set pmos_y [expr {$nmos_top + 3.0}]
set pbands {}
set band [place_band p $pmos_y 0 {
    {xs2 sg13_hv_pmos 2 0.4 1 {inp vb} {oos_b}}
    {xs4 sg13_hv_pmos 2 0.4 1 {vb inn} {oos_b}}} \
    {= inn = vb = inp =} {oos_b}]
lappend pbands [list $pmos_y $band]

set y_strip [dict get $band top]
set band [place_band p $y_strip 0 {
    {x11 sg13_hv_pmos 2 0.4 1 {set avdd} {setn}}
    {x9 sg13_hv_pmos 2 2 1 {drainp avdd} {clki}}
    {x7 sg13_hv_pmos 2 2 1 {setn avdd} {clki}}
    {x5 sg13_hv_pmos 8 0.8 1 {setn avdd} {resetn}}
    {x6 sg13_hv_pmos 8 0.8 1 {avdd resetn} {setn}}
    {x8 sg13_hv_pmos 2 2 1 {avdd resetn} {clki}}
    {x10 sg13_hv_pmos 2 2 1 {avdd drainn} {clki}}
    {x13 sg13_hv_pmos 2 0.4 1 {avdd reset} {resetn}}} \
    {= reset set = resetn setn = drainn drainp =} {= resetn = clki = setn =}]
lappend pbands [list $y_strip $band]

set y_strip [dict get $band top]
set band [place_band p $y_strip 0 {
    {xb1 sg13_hv_pmos 2 0.4 1 {clkb avdd} {clk}}
    {xb3 sg13_hv_pmos 8 0.4 1 {clki avdd} {clkb}}
    {x15 sg13_hv_pmos 4 0.4 2 {avdd - q} {qb reset}}
    {x19 sg13_hv_pmos 4 0.4 2 {avdd - qb} {q set}}}]
lappend pbands [list $y_strip $band]
set pmos_top [expr {[dict get $band top] + $strip}]

# Loads RG1 RG2 between two dummies, all four the same way up, in their own substrate ring
# right of the NMOS bands. The dummies tie both ends to it.
set x_res [expr {$nmos_right + 4.0}]
set y_res 2.5
set loads {}
foreach name {xrd0 xr1 xr2 xrd1} column {0 1 2 3} {
    dict set loads $name [draw::resistor $name [expr {$x_res + 3.0 * $column}] $y_res 1 60]
}
set res_left [expr {$x_res - 2.0}]
set res_right [expr {$x_res + 9.0 + 1.0 + 2.0}]
set res_top [expr {[lindex [dict get $loads xr1 bbox] 3] + 1.5}]
draw::tie p $nmos_right 0 [expr {$res_right + $strip}] $strip
draw::tie p [expr {$res_left - $strip}] $res_top [expr {$res_right + $strip}] [expr {$res_top + $strip}]
draw::tie p [expr {$res_left - $strip}] 0 $res_left [expr {$res_top + $strip}]
draw::tie p $res_right 0 [expr {$res_right + $strip}] [expr {$res_top + $strip}]
foreach name {xrd0 xrd1} {
    lassign [dict get $loads $name top] x y
    draw::rect m1 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$res_top + 0.1}]
    lassign [dict get $loads $name bottom] x y
    draw::rect m1 [expr {$x - 0.3}] [expr {$strip - 0.1}] [expr {$x + 0.3}] $y
}

# well ring round the PMOS bands, wide enough to take the loads' supply from above
set pmos_right [expr {$res_right + $strip}]
foreach entry $pbands {
    set pmos_right [expr {max($pmos_right, [dict get [lindex $entry 1] right] + 1.5)}]
}
draw::tie n [expr {$x_left - $strip}] [expr {$pmos_top - $strip}] $pmos_right $pmos_top
draw::tie n [expr {$x_left - $strip}] $pmos_y $x_left $pmos_top
draw::tie n [expr {$pmos_right - $strip}] $pmos_y $pmos_right $pmos_top
foreach entry $pbands {
    set y [lindex $entry 0]
    draw::tie n [expr {$x_left - $strip}] $y $pmos_right [expr {$y + $strip}]
    if {$y > $pmos_y} {
        shield_strip $y $x_shield $pmos_right [expr {$x_left - $strip}]
    }
}
draw::rect nwell [expr {$x_left - $strip - 0.7}] [expr {$pmos_y - 0.7}] [expr {$pmos_right + 0.7}] [expr {$pmos_top + 0.7}]

# Loads onto avdd in metal4 up to the well's bottom strip, and onto gn and gp in metal4 below the
# cell to their trunks, RG1 (xr1) on the lower track so that the two wires never cross
foreach name {xr1 xr2} {
    lassign [dict get $loads $name top] x y
    draw::stack 2 4 $x $y 0.2
    draw::rect m4 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$pmos_y + $strip / 2.0}]
    draw::stack 1 4 $x [expr {$pmos_y + $strip / 2.0}] 0.3
}
set wire_y {gn -1.0 gp -2.0}
foreach name {xr1 xr2} net {gn gp} {
    lassign [dict get $loads $name bottom] x y
    set y_wire [dict get $wire_y $net]
    set x_trunk [dict get $columns $net]
    draw::stack 2 4 $x $y 0.2
    draw::rect m4 [expr {$x - 0.3}] [expr {$y_wire - 0.3}] [expr {$x + 0.3}] $y
    draw::rect m4 [expr {$x_trunk - 0.3}] [expr {$y_wire - 0.3}] [expr {$x + 0.3}] [expr {$y_wire + 0.3}]
    draw::stack 3 4 $x_trunk $y_wire 0.3
}

# Trunks; the ports run down to the bottom edge. The two trunks of a pair span the same height,
# and the shields stand on the bottom substrate strip, carried out under them, and end above all.
set ports {inp inn clk oos oos_b vb vbn q}
set spans {}
set shield_top 0
foreach net $trunk_nets {
    if {$net in $shields} {
        continue
    }
    set ys [lsort -real [dict get $taps $net]]
    set y1 [expr {[lindex $ys 0] - 0.6}]
    if {$net in $ports} {
        set y1 $low
    } elseif {[dict exists $wire_y $net]} {
        set y1 [expr {[dict get $wire_y $net] - 0.5}]
    }
    dict set spans $net [list $y1 [expr {[lindex $ys end] + 0.6}]]
    set shield_top [expr {max($shield_top, [lindex $ys end] + 0.6)}]
}
foreach {first second} $pairs {
    lassign [dict get $spans $first] a1 a2
    lassign [dict get $spans $second] b1 b2
    dict set spans $first [list [expr {min($a1, $b1)}] [expr {max($a2, $b2)}]]
    dict set spans $second [dict get $spans $first]
}
foreach net $trunk_nets {
    set x [dict get $columns $net]
    if {$net in $shields} {
        draw::rect m3 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] $shield_top
        draw::stack 1 3 $x [expr {$strip / 2.0}] 0.3
        continue
    }
    lassign [dict get $spans $net] y1 y2
    draw::trunk $x $y1 $y2 [dict get $taps $net]
}
draw::tie p [expr {[dict get $columns shield0] - 1.0}] 0 [expr {$x_left - $strip}] $strip

# ports, in the schematic's order
set index 1
foreach net $ports {
    set x [dict get $columns $net]
    draw::pin $net $index metal3 [expr {$x - 0.5}] $low [expr {$x + 0.5}] [expr {$low + 1.0}]
    incr index
}
draw::pin avdd 9 metal1 [expr {$x_left - $strip}] [expr {$pmos_top - $strip}] [expr {$x_left + 2.0}] $pmos_top
draw::pin avss 10 metal1 [expr {$x_left - $strip}] 0 [expr {$x_left + 2.0}] $strip

select top cell
writeall force
# Write the GDS once, because a second write in the same session loses the rhigh's pSD.
file mkdir [file join $root build gds]
gds write [file join $root build gds latch.gds]
quit -noprompt
