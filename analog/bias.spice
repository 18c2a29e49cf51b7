* bias
.subckt bias ibias nbias pbias ncas pcas ntrk c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b vdd vss

* input diode
XMin ibias ibias vss vss sg13_hv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ takes the 10 uA input

* pbias line, 1.25 uA per um at L=2u
XMpm pbias ibias vss vss sg13_hv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 10 uA, copy of the input
XMpd pbias pbias vdd vdd sg13_hv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ 10 uA reference PMOS

* nbias line, 2.5 uA per um at L=2u, regenerated so that the input pin does not load it
XMnm nbias pbias vdd vdd sg13_hv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ 10 uA
XMnd nbias nbias vss vss sg13_hv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 10 uA reference NMOS

* NMOS cascode gate, one overdrive above the mirrors
XMcm ncas pbias vdd vdd sg13_hv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 2.5 uA
XMcd ncas ncas vss vss sg13_hv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ ten times the density of nbias

* PMOS cascode gate
XMqm pcas nbias vss vss sg13_hv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 2.5 uA
XMqd pcas pcas vdd vdd sg13_hv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ eight times the density of pbias

* replica reference, two NMOS diodes above vss
XMrs vref pbias vdd vdd sg13_hv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 2.5 uA
XMr2 vref vref vmid vss sg13_hv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ at nbias density, so the follower below copies its gate-source voltage
XMr1 vmid vmid vss vss sg13_hv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XMr2

* Hold the replica array at one gate-source voltage (about 0.85 V) with a flipped follower, so
* that its current is 1/R(code) for the code on c[4:0].
XMfi yr pbias vdd vdd sg13_hv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 2.5 uA follower current
XMfo yr vref xr vss sg13_hv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matches XMr2 in size, current and source level
XMfs xr nbias vss vss sg13_hv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ takes the follower current back out of the array node
XMff xr yr vdd vdd sg13_hv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ carries the array current, about 5.7 uA at code 16 at tt
XCf yr vdd cap_cmim w=5u l=5u $ loop compensation, 37 fF
Xrep xr vss rma rmb c4b c3b c2b c1b c0b vss rdeg rn0=161.3k

* ntrk line, 2.5 uA per um at L=2u at code 16
XMtc ntrk yr vdd vdd sg13_hv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ copy of the array current
XMtd ntrk ntrk vss vss sg13_hv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ reference NMOS of ntrk

* wire loads
Xwi ibias vss cparasitic c=20f
Xwy yr vss cparasitic c=5f
Xwx xr vss cparasitic c=10f
Xwr vref vss cparasitic c=5f
.ends
