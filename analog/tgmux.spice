* transmission-gate mux
.subckt tgmux a b sel selb y vdd vss

* y to a while sel is low
XNa y selb a vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ a few kohm in series with a gate or an output cascode
XPa y sel a vdd sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ twice XNa for the hole mobility

* y to b while sel is high
XNb y sel b vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as XNa
XPb y selb b vdd sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as XPa
.ends
