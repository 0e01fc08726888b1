# Drawing helpers shared by the cell scripts (Magic, IHP SG13G2)

namespace eval draw {}

# coordinates are microns, snapped to the 5 nm grid
proc draw::grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc draw::rect {layer x1 y1 x2 y2} {
    set coords {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend coords "[draw::grid $value]um"
    }
    box {*}$coords
    paint $layer
}

# via of the given type centred on x y, 0.3 um square by default
proc draw::via {type x y {half 0.15}} {
    draw::rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# metal pads and cuts from layer m(from) up to m(to) at x y
proc draw::stack {from to x y {half 0.3}} {
    set cuts {via1 via2 via3 via4}
    for {set level $from} {$level <= $to} {incr level} {
        draw::rect m$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set level $from} {$level < $to} {incr level} {
        draw::via [lindex $cuts [expr {$level - 1}]] $x $y
    }
}

# Tie strip: diffusion, contact row and metal1. The contact is inset by the
# diffusion surround so that Magic draws the cut array inside.
proc draw::tie {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set diffusion hvpsd
        set contact hvpsc
    } else {
        set diffusion hvnsd
        set contact hvnsc
    }
    draw::rect $diffusion $x1 $y1 $x2 $y2
    draw::rect m1 $x1 $y1 $x2 $y2
    draw::rect $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

proc draw::label_at {inst name} {
    findlabel $inst/$name
    set values [box values]
    return [list [lindex $values 0] [lindex $values 1]]
}

# Place one multi-finger MOS row with its lower-left corner at x y and
# return its geometry: stripe and gate x positions, stripe and pad extents.
proc draw::row {inst device x y w l nf args} {
    box 0 0 0 0
    magic::gencell sg13g2::$device $inst w $w l $l nf $nf guard 0 botc 0 \
        viasrc 0 viadrn 0 viagate 0 {*}$args
    select cell $inst
    move to [draw::grid $x]um [draw::grid $y]um
    set bbox [box values]
    select clear
    if {$nf == 1} {
        set first [draw::label_at $inst D]
        set gate [draw::label_at $inst G]
    } else {
        set first [draw::label_at $inst D0]
        set gate [draw::label_at $inst G0]
    }
    set pitch [expr {$l + 0.38}]
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend stripes [draw::grid [expr {[lindex $first 0] + $k * $pitch}]]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [draw::grid [expr {[lindex $gate 0] + $k * $pitch}]]
    }
    set middle [lindex $first 1]
    return [dict create stripes $stripes gates $gates \
        bottom [draw::grid [expr {$middle - $w / 2.0 + 0.07}]] \
        top [draw::grid [expr {$middle + $w / 2.0 - 0.07}]] \
        pad_bottom [draw::grid [expr {[lindex $gate 1] - 0.08}]] \
        pad_top [draw::grid [expr {[lindex $gate 1] + 0.08}]] \
        pad_half [expr {$l / 2.0 - 0.02}] \
        bbox $bbox]
}

# metal1 stub from stripe k down to y, with a via1 onto a metal2 strap at y
proc draw::drop {row k y} {
    set x [lindex [dict get $row stripes] $k]
    draw::rect m1 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [dict get $row bottom]
    draw::via via1 $x $y
}

# metal1 stub from stripe k down to a tie strip whose top is at y
proc draw::drop_to_tie {row k y} {
    set x [lindex [dict get $row stripes] $k]
    draw::rect m1 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [dict get $row bottom]
}

# metal1 stub from gate pad k up to y, with a via1 onto a metal2 strap at y
proc draw::rise {row k y} {
    set x [lindex [dict get $row gates] $k]
    draw::rect m1 [expr {$x - 0.15}] [dict get $row pad_bottom] [expr {$x + 0.15}] [expr {$y + 0.25}]
    draw::via via1 $x $y
}

# Dummy gate k joined to its outer stripe (side left or right) in metal1,
# clear of the neighbouring stripe by the pad's own offset.
proc draw::tie_gate {row k side} {
    set gate [lindex [dict get $row gates] $k]
    set half [dict get $row pad_half]
    if {$side eq "left"} {
        set x [lindex [dict get $row stripes] $k]
        draw::rect m1 [expr {$x - 0.13}] [dict get $row pad_bottom] [expr {$gate + $half}] [dict get $row pad_top]
    } else {
        set x [lindex [dict get $row stripes] [expr {$k + 1}]]
        draw::rect m1 [expr {$gate - $half}] [dict get $row pad_bottom] [expr {$x + 0.13}] [dict get $row pad_top]
    }
    draw::rect m1 [expr {$x - 0.13}] [dict get $row top] [expr {$x + 0.13}] [dict get $row pad_top]
}

# horizontal metal2 strap at y from x1 to x2
proc draw::strap {y x1 x2 {half 0.25}} {
    draw::rect m2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# vertical metal3 trunk at x from y1 to y2, with via2 at each strap y in taps
proc draw::trunk {x y1 y2 taps {half 0.5}} {
    draw::rect m3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    foreach y $taps {
        draw::via via2 $x $y
    }
}

# port label on a layer over the box, numbered in the schematic's order
proc draw::pin {name index layer x1 y1 x2 y2} {
    box [draw::grid $x1]um [draw::grid $y1]um [draw::grid $x2]um [draw::grid $y2]um
    label $name c $layer
    port make $index
}

# Magic's GDS output leaves EXTBlock (111/0) off its poly resistors, but the
# deck needs it 0.18 um around the resistor's poly. The tech file's EXTBLOCK
# layer takes mask hints, so the block is set as a MASKHINTS property. Its
# values must be separate arguments, in the current units.
proc draw::extblock {inst w l} {
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    select clear
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    set half_x [expr {$w / 2.0 + 0.18}]
    set half_y [expr {$l / 2.0 + 0.43 + 0.18}]
    set hints {}
    foreach value [list [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]] {
        lappend hints [draw::grid $value]
    }
    set old {}
    catch {set old [property MASKHINTS_EXTBLOCK]}
    property MASKHINTS_EXTBLOCK {*}$old {*}$hints
}

# metal2 line along a tie strip, with a via1 every step microns, so that the
# straps of neighbouring rows face the strip's net instead of each other
proc draw::shield {x1 x2 y1 y2 {step 5.0}} {
    set y [expr {($y1 + $y2) / 2.0}]
    draw::rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    set count [expr {int(($x2 - $x1 - 0.6) / $step)}]
    for {set k 0} {$k <= $count} {incr k} {
        draw::via via1 [expr {$x1 + 0.3 + $k * $step}] $y
    }
}

# Place an rhigh with its EXTBlock hint and return its box and terminal points. Magic writes no
# nSD for it, and layout/rhigh_nsd.py adds that to the GDS afterwards.
proc draw::resistor {inst x y w l} {
    box 0 0 0 0
    magic::gencell sg13g2::rhigh $inst w $w l $l bar 0 guard 0
    select cell $inst
    move to [draw::grid $x]um [draw::grid $y]um
    set bbox [box values]
    select clear
    draw::extblock $inst $w $l
    return [dict create bbox $bbox top [draw::label_at $inst R1] bottom [draw::label_at $inst R2]]
}
