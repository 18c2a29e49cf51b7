* common-mode feedback
.subckt cmfb outp outn vcm ctl cmg hold pbias vdd vss

* Sense each node with an NMOS and a PMOS of equal strength. Their square-law terms in the
* differential swing cancel in the sum, and one of each pair conducts at any node voltage, so the
* sense keeps its sign and gain from rail to rail.
XMn1 sn outp vss vss sg13_hv_nmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ about 1 uA at vcm, long for a wide square-law range
XMn2 sn outn vss vss sg13_hv_nmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XMn1
XMp1 sp outp vdd vdd sg13_hv_pmos w=1.5u l=20u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ strength of XMn1
XMp2 sp outn vdd vdd sg13_hv_pmos w=1.5u l=20u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ as XMp1

* The same on vcm, at an eighth. Each reference is four sense-length devices in series, so the
* ratio holds at every corner (a single 80u device set the common mode 40 mV off, with 90 mV of
* spread over the corners).
XMn3a ctl vcm n3a vss sg13_hv_nmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ with XMn3b to XMn3d, an eighth of XMn1 and XMn2 together
XMn3b n3a vcm n3b vss sg13_hv_nmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XMn3a
XMn3c n3b vcm n3c vss sg13_hv_nmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XMn3a
XMn3d n3c vcm vss vss sg13_hv_nmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XMn3a
XMp3a ctl vcm p3a vdd sg13_hv_pmos w=1.5u l=20u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ with XMp3b to XMp3d, an eighth of XMp1 and XMp2 together
XMp3b p3a vcm p3b vdd sg13_hv_pmos w=1.5u l=20u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ as XMp3a
XMp3c p3b vcm p3c vdd sg13_hv_pmos w=1.5u l=20u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ as XMp3a
XMp3d p3c vcm vdd vdd sg13_hv_pmos w=1.5u l=20u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ as XMp3a

* fold an eighth of both sense currents into ctl, which rises with the common mode
XMsd sn sn vdd vdd sg13_hv_pmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ diode for the NMOS sense current, same L as its copy
XMsc ctl sn vdd vdd sg13_hv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ eighth copy, sets the loop gain with the Miller capacitors
XMpd sp sp vss vss sg13_hv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ diode for the PMOS sense current, same L as its copy
XMpc ctl sp vss vss sg13_hv_nmos w=1.12u l=4u ng=1 ad=0.38p as=0.38p pd=2.92u ps=2.92u $ eighth copy of XMpd, 12% wide to null the residual set-point offset (about -25 mV at 1u)

* Node sinks follow ctl and node sources are fixed, so the loop sinks up to its full range and
* sources up to 1.5 uA a node. cmg is ctl except where a testbench breaks the loop.
XMkp outp cmg vss vss sg13_hv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ long for a small output conductance
XMkn outn cmg vss vss sg13_hv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XMkp
XMsp outp pbias vdd vdd sg13_hv_pmos w=2.4u l=4u ng=1 ad=0.82p as=0.82p pd=5.48u ps=5.48u $ 1.5 uA, at pbias density with L=4u; the cells on the node source a few uA more (fsink)
XMsn outn pbias vdd vdd sg13_hv_pmos w=2.4u l=4u ng=1 ad=0.82p as=0.82p pd=5.48u ps=5.48u $ as XMsp

* Miller compensation from ctl to both nodes, common mode only
XCcp outp ctl cap_cmim w=7.3u l=7.3u $ 80 fF, crossover near 1 MHz
XCcn outn ctl cap_cmim w=7.3u l=7.3u $ as XCcp

* reset to vcm while hold
XMrp outp hold vcm vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ about 2 kohm, holds the node within 50 mV of vcm against a full-scale cell
XMrn outn hold vcm vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as XMrp

* wire loads
Xw1 sn vss cparasitic c=3f
Xw2 sp vss cparasitic c=3f
Xw3 ctl vss cparasitic c=5f
.ends
