* dac-to-Y path
.subckt dac_to_y outp outn yp yn c4b c3b c2b c1b c0b vss

* Each side carries 0.45 V / R for a 0.9 V differential step, so gdy = 0.5 / R per
* differential volt, the convention of the gm cells. R trims on the shared code with the
* degeneration arrays, so gdy stays 0.081 gm1 at every code: 3.06 uS at code 16.
* The binary segments sit next to Y, where the switches' sources stay within about 0.15 V
* of vcm whatever the bit, so their on resistance does not move with the DAC level.
* Switches of 4 um read 946 ohm at tt and 2.5 kohm at ss_hot (0.3 and 0.8 LSB), so ss_hot's
* code 5 reads about 3% high. Each segment carries the tt on resistance.
.param rn0=161.6k rlsb={0.0194*rn0} wsw=4u ron={3785*1u/wsw} rlo={0.70*rn0-5*ron}

* yp side: R_lo from the DAC, then segments of 16, 8, 4, 2 and 1 LSB into Y
XRlop outn p0 vss rppd w=0.5u l={(rlo-140)/507.8*1u} b=0 m=1 $ rppd w=0.5u is 140 ohm + 507.8 ohm/um; narrow, so the path carries little capacitance
XR4p p0 p1 vss rppd w=0.5u l={(16*rlsb+ron-140)/507.8*1u} b=0 m=1 $ 16 LSB
XR3p p1 p2 vss rppd w=0.5u l={(8*rlsb+ron-140)/507.8*1u} b=0 m=1 $ 8 LSB
XR2p p2 p3 vss rppd w=0.5u l={(4*rlsb+ron-140)/507.8*1u} b=0 m=1 $ 4 LSB
XR1p p3 p4 vss rppd w=0.5u l={(2*rlsb+ron-140)/507.8*1u} b=0 m=1 $ 2 LSB
XR0p p4 yp vss rppd w=0.5u l={(1*rlsb+ron-140)/507.8*1u} b=0 m=1 $ 1 LSB
XS4p p0 c4b p1 vss sg13_hv_nmos w={wsw} l=0.45u ng=1 ad={wsw*0.2u} as={wsw*0.2u} pd={wsw+0.68u} ps={wsw+0.68u} $ small, so the path keeps its speed
XS3p p1 c3b p2 vss sg13_hv_nmos w={wsw} l=0.45u ng=1 ad={wsw*0.2u} as={wsw*0.2u} pd={wsw+0.68u} ps={wsw+0.68u} $ as XS4p
XS2p p2 c2b p3 vss sg13_hv_nmos w={wsw} l=0.45u ng=1 ad={wsw*0.2u} as={wsw*0.2u} pd={wsw+0.68u} ps={wsw+0.68u} $ as XS4p
XS1p p3 c1b p4 vss sg13_hv_nmos w={wsw} l=0.45u ng=1 ad={wsw*0.2u} as={wsw*0.2u} pd={wsw+0.68u} ps={wsw+0.68u} $ as XS4p
XS0p p4 c0b yp vss sg13_hv_nmos w={wsw} l=0.45u ng=1 ad={wsw*0.2u} as={wsw*0.2u} pd={wsw+0.68u} ps={wsw+0.68u} $ as XS4p

* yn side: R_lo from the DAC, then segments of 16, 8, 4, 2 and 1 LSB into Y
XRlon outp n0 vss rppd w=0.5u l={(rlo-140)/507.8*1u} b=0 m=1 $ as XRlop
XR4n n0 n1 vss rppd w=0.5u l={(16*rlsb+ron-140)/507.8*1u} b=0 m=1 $ 16 LSB
XR3n n1 n2 vss rppd w=0.5u l={(8*rlsb+ron-140)/507.8*1u} b=0 m=1 $ 8 LSB
XR2n n2 n3 vss rppd w=0.5u l={(4*rlsb+ron-140)/507.8*1u} b=0 m=1 $ 4 LSB
XR1n n3 n4 vss rppd w=0.5u l={(2*rlsb+ron-140)/507.8*1u} b=0 m=1 $ 2 LSB
XR0n n4 yn vss rppd w=0.5u l={(1*rlsb+ron-140)/507.8*1u} b=0 m=1 $ 1 LSB
XS4n n0 c4b n1 vss sg13_hv_nmos w={wsw} l=0.45u ng=1 ad={wsw*0.2u} as={wsw*0.2u} pd={wsw+0.68u} ps={wsw+0.68u} $ as XS4p
XS3n n1 c3b n2 vss sg13_hv_nmos w={wsw} l=0.45u ng=1 ad={wsw*0.2u} as={wsw*0.2u} pd={wsw+0.68u} ps={wsw+0.68u} $ as XS4p
XS2n n2 c2b n3 vss sg13_hv_nmos w={wsw} l=0.45u ng=1 ad={wsw*0.2u} as={wsw*0.2u} pd={wsw+0.68u} ps={wsw+0.68u} $ as XS4p
XS1n n3 c1b n4 vss sg13_hv_nmos w={wsw} l=0.45u ng=1 ad={wsw*0.2u} as={wsw*0.2u} pd={wsw+0.68u} ps={wsw+0.68u} $ as XS4p
XS0n n4 c0b yn vss sg13_hv_nmos w={wsw} l=0.45u ng=1 ad={wsw*0.2u} as={wsw*0.2u} pd={wsw+0.68u} ps={wsw+0.68u} $ as XS4p
.ends
