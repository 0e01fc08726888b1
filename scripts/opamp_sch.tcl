# Types out xschem/opamp.sch (tclsh scripts/opamp_sch.tcl [folder], from the project root)

source [file join [file dirname [info script]] schematic.tcl]
namespace import schematic::*

schematic::start scripts/opamp_sch.tcl
schematic::text "UMBIC op-amp: two-stage NMOS-input Miller, rppd nulling resistor" -400 -560 0.4
schematic::ports {inp inn out vbn avdd avss}

mos nmos MT1 0 400 4u 2u 1 tail vbn avss avss "tail, two bias units in parallel for 20 uA"
mos nmos MT2 0 520 4u 2u 1 tail vbn avss avss "second tail unit"
mos nmos M1 0 200 400u 4u 20 o1 inp tail avss \
    "input pair in weak inversion at 10 uA each;\n1600 um2 so that flicker stays small over the 1 ms window"
mos nmos M2 400 200 400u 4u 20 d2 inn tail avss "matched to M1"
mos pmos M3 400 0 20u 8u 2 d2 d2 avdd avdd \
    "mirror diode, long and strongly inverted\nso its gm and noise stay small"
mos pmos M4 0 0 20u 8u 2 o1 d2 avdd avdd "mirror output, matched to M3"
mos pmos M6 800 0 200u 1u 20 out o1 avdd avdd \
    "second stage, 62 uA in moderate inversion\nfor gm2 near 0.7 mS"
for {set i 0} {$i < 6} {incr i} {
    set why [expr {$i == 0 ? "output sink, six bias units for 60 uA;\ntheir 0.27 V saturation sets the low end of the swing" : "sink unit"}]
    mos nmos M7[expr {$i + 1}] [expr {800 + 300 * ($i % 3)}] [expr {300 + 160 * ($i / 3)}] 4u 2u 1 \
        out vbn avss avss $why
}
res rppd RZ 1200 -200 0.5e-6 6e-6 o1 z avss \
    "nulling resistor, about 3.2 kOhm against 1/gm2 = 1.4 kOhm;\nthe zero it leaves adds lead in the auto-zero loop"
cap CC1 1200 -40 106e-6 106e-6 z out \
    "Miller cap, two plates for 34 pF; sets GBW near 1 MHz\nwith gm1 = 0.23 mS and keeps the wideband noise on VINT low"
cap CC2 1500 -40 106e-6 106e-6 z out "second Cc plate"

schematic::write opamp.sch
