* dac-to-Y path
.subckt dac_to_y outp outn yp yn vss

* into Y with the sign of the loop feedback
* Each side carries 0.45 V / R for a 0.9 V differential step, so gdy = 0.5 / R per
* differential volt, the convention of the gm cells. The path also loads Y, so Rsum reads
* about 4.9 kohm for gm1, gm2 and gdy alike.
XRyn outp yn vss rppd w=0.5u l=231.9u b=0 m=1 $ about 59 kohm, gdy = 8.5 uS, scaled with gm1, gm2 and Rsum; about 10 fF along it, so its own delay stays near 0.3 ns
XRyp outn yp vss rppd w=0.5u l=231.9u b=0 m=1 $ as XRyn
.ends
