* UMBIC comparator: preamp, offset-storing coupling capacitors and latch

.subckt comparator inp inn vbn vb oos oos_b clk q avdd avss

* preamp, gain about 25 and a single pole near 1.8 MHz
XPRE inp inn outp outn vbn avdd avss preamp

* Coos, 2 pF each (36.5 um square cmim), large against the latch input so that
* under 10 % of the preamp swing is lost and kickback moves the stored zero little
XCOOSP outp latp cap_cmim w=36.5e-6 l=36.5e-6 m=1
XCOOSN outn latn cap_cmim w=36.5e-6 l=36.5e-6 m=1

* estimated wire loads: each Coos plate to the latch, 50 um of Metal2, drawn alike
CWLP latp avss 2.5f
CWLN latn avss 2.5f

* latch with S_oos holding latp and latn at vb during AZ
XLAT latp latn clk oos oos_b vb vbn q avdd avss latch

.ends comparator
