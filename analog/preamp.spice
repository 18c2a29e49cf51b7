* preamplifier
.subckt preamp inp inn outp outn nbias vdd vss

* tail, 2.5x the 10 uA reference
Xn0 tail nbias vss vss sg13_hv_nmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ 25 uA, half the static budget

* input pair
Xn1 outn inp tail vss sg13_hv_nmos w=32u l=0.5u ng=4 ad=3.04p as=4.56p pd=34u ps=42u $ weak inversion for gm, 16 um2 for offset
Xn2 outp inn tail vss sg13_hv_nmos w=32u l=0.5u ng=4 ad=3.04p as=4.56p pd=34u ps=42u $ as Xn1

* resistor loads
* rppd loads in place of diodes add no gate capacitance at the outputs and no load-device offset.
XR1 vdd outn vss rppd w=0.5u l=34u b=0 m=1 $ 18 kohm, gain 4.5
XR2 vdd outp vss rppd w=0.5u l=34u b=0 m=1 $ as XR1
.ends
