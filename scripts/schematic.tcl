# Writer for xschem leaf schematics typed out from device tables

namespace eval schematic {
    namespace export mos res cap
    variable lines {}
    variable labels 0

    # every sheet names its generator, so that edits go into the table
    proc start {generator} {
        variable lines
        variable labels
        set lines {}
        set labels 0
        text "Typed out by $generator; edit that script, not this file" -400 -620 0.25
    }

    proc text {body x y {size 0.2}} {
        variable lines
        lappend lines [format "T {%s} %d %d 0 0 %g %g {}" $body $x $y $size $size]
    }

    proc label {x y net} {
        variable lines
        variable labels
        incr labels
        lappend lines [format "C {lab_pin.sym} %d %d 0 0 {name=l%d lab=%s}" $x $y $labels $net]
    }

    proc ports {names} {
        variable lines
        set i 0
        foreach net $names {
            lappend lines [format "C {iopin.sym} -400 %d 0 0 {name=p%d lab=%s}" [expr {-480 + 30 * $i}] [expr {$i + 1}] $net]
            incr i
        }
    }

    # MOS pins: drain above the origin for nmos and below it for pmos
    proc mos {kind name x y w l ng drain gate source body why} {
        variable lines
        lappend lines [format "C {sg13g2_pr/sg13_hv_%s.sym} %d %d 0 0 {name=%s l=%s w=%s ng=%d m=1 model=sg13_hv_%s spiceprefix=X}" \
            $kind $x $y $name $l $w $ng $kind]
        set dy [expr {$kind eq "nmos" ? -30 : 30}]
        label [expr {$x + 20}] [expr {$y + $dy}] $drain
        label [expr {$x - 20}] $y $gate
        label [expr {$x + 20}] [expr {$y - $dy}] $source
        label [expr {$x + 20}] $y $body
        text $why [expr {$x + 60}] [expr {$y - 40}]
    }

    proc res {model name x y w l plus minus body why} {
        variable lines
        lappend lines [format "C {sg13g2_pr/%s.sym} %d %d 0 0 {name=%s w=%s l=%s model=%s body=%s spiceprefix=X b=0 m=1}" \
            $model $x $y $name $w $l $model $body]
        label $x [expr {$y - 30}] $plus
        label $x [expr {$y + 30}] $minus
        text $why [expr {$x + 40}] [expr {$y - 20}]
    }

    proc cap {name x y w l plus minus why} {
        variable lines
        lappend lines [format "C {sg13g2_pr/cap_cmim.sym} %d %d 0 0 {name=%s model=cap_cmim w=%s l=%s m=1 spiceprefix=X}" \
            $x $y $name $w $l]
        label $x [expr {$y - 30}] $plus
        label $x [expr {$y + 30}] $minus
        text $why [expr {$x + 40}] [expr {$y - 20}]
    }

    # into xschem/, or into the folder given on the command line
    proc write {name} {
        variable lines
        set folder [expr {[llength $::argv] > 0 ? [lindex $::argv 0] : "xschem"}]
        set out [open [file join $folder $name] w]
        puts $out "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
        puts $out [join $lines "\n"]
        close $out
    }
}
