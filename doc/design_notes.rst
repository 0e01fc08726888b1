UMBIC design notes
==================

Each design failure met on the way, with its cause and the fix that the design now carries.
Figures name the run that made them. All figures here come from schematic simulation unless
a note says otherwise.

Integrator
----------

Cff led the line by 2.5 counts at the start of DE
   A plain Cff of 0.12 pF from U to N cancels Rint's settled lag (3.03 counts without it, 0.03
   with it, at tt), but it passes its whole charge the moment U steps. The line's own deficit
   builds over about 2 us, so for the first few counts the integrator runs ahead. The lag bench
   at tt measured a lead of 2.49 counts half a count after the step. Low codes would then read
   0. We put rhigh in series with Cff. A sweep at tt (10 segments of Rint, a 3 kOhm source)
   gave the largest error after the first strobe as follows: 5 MOhm, 0.79 count early; 8 MOhm,
   0.18 count late; 10 MOhm, 0.45 count late; 25 MOhm, 2.2 counts late. Taps onto the line
   (Cff from an inner node, scaled by 1/(1-x)^2) did no better than 0.3 count. The design uses
   8 MOhm in four segments.
