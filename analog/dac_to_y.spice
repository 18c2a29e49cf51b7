* dac-to-Y path
.subckt dac_to_y outp outn yp yn vss

* Divide the dac step by 11 first, so that the resistor into Y is 25 kohm and not 333 kohm.
* A single 333 kohm rppd carries about 60 fF along its length, a distributed delay of several ns.
XRap outp mp vss rppd w=0.5u l=116.8u b=0 m=1 $ 60 kohm, 1.1% load on the dac
XRan outn mn vss rppd w=0.5u l=116.8u b=0 m=1 $ as XRap
XRb mp mn vss rppd w=0.5u l=23.3u b=0 m=1 $ 12 kohm, divider ratio 0.091 per side

* into Y with the sign of the loop feedback
* The path also loads Y, so Rsum reads about 4.3 kohm for gm1, gm2 and gdy alike.
XRyn mp yn vss rppd w=0.5u l=48.6u b=0 m=1 $ 25 kohm, gdy = 0.091 / 30.3 kohm = 3 uS
XRyp mn yp vss rppd w=0.5u l=48.6u b=0 m=1 $ as XRyn
.ends
