# Types out xschem/azsw.sch (tclsh scripts/azsw_sch.tcl [folder], from the project root)

source [file join [file dirname [info script]] schematic.tcl]
namespace import schematic::*

schematic::start scripts/azsw_sch.tcl
schematic::text "UMBIC auto-zero switches S_azn and S_azx with half-size dummies" -400 -560 0.4
schematic::ports {n x vint vcm azn azn_b azx azx_b avdd avss}

mos nmos MNN 0 0 4u 0.5u 2 n azn vcm avss \
    "S_azn NMOS, two 2 um fingers; N only needs\na few kOhm against 90 pF"
mos pmos MNP 0 200 1u 0.5u 2 n azn_b vcm avdd \
    "S_azn PMOS, small because its well junction\nleaks most at 85 C"
mos nmos MNND 400 0 2u 0.5u 1 n azn_b n avss "dummy on N, one finger of MNN"
mos pmos MNPD 400 200 0.5u 0.5u 1 n azn n avdd "dummy on N, one finger of MNP"
mos nmos MXN 0 500 6u 0.5u 2 x azx vint avss \
    "S_azx NMOS, two 3 um fingers for about 0.7 kOhm\nat VCM (1.2 kOhm at ss, 85 C)"
mos pmos MXP 0 700 2u 0.5u 2 x azx_b vint avdd "S_azx PMOS, kept small for leakage on X"
mos nmos MXND 400 500 3u 0.5u 1 x azx_b x avss "dummy on X, one finger of MXN so that the edges match"
mos pmos MXPD 400 700 1u 0.5u 1 x azx x avdd "dummy on X, one finger of MXP"

schematic::write azsw.sch
