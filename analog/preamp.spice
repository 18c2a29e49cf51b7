* preamplifier
.subckt preamp inp inn outp outn nbias vdd vss

* tail, 2.5x the 10 uA reference
Xn0 tail nbias vss vss sg13_hv_nmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ 25 uA, half the static budget

* input pair
* L is 1 um because the kit's 3 nm length mismatch at 0.5 um added about as much offset as the threshold.
Xn1 mn inp tail vss sg13_hv_nmos w=28u l=1u ng=4 ad=2.66p as=3.99p pd=30u ps=37u $ 28 um2, 2.0 mV sigma, about 88 fF at Y
Xn2 mp inn tail vss sg13_hv_nmos w=28u l=1u ng=4 ad=2.66p as=3.99p pd=30u ps=37u $ as Xn1

* cascodes on vdd
* They keep the gain from multiplying the pair's gate-drain capacitance at Y.
Xn3 outn vdd mn vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ small drain at the output
Xn4 outp vdd mp vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as Xn3

* resistor loads
XR1 vdd outn vss rppd w=0.5u l=62u b=0 m=1 $ 32 kohm, gain 6.4, 270 MHz
XR2 vdd outp vss rppd w=0.5u l=62u b=0 m=1 $ as XR1
.ends
