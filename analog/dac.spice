* feedback dac
.subckt dac q qb cal calb kick kickb vrefp vrefn vcm outp outn vdd vss

* Each output is a PMOS to vrefp and an NMOS to vrefn whose gates move together in loop mode.
* A gate between 1.2 and 2.1 V turns both off, and each gate's driver is skewed so that its
* switch turns off before the other turns on, so vrefp and vrefn are never bridged.
* In every series stack the device on a static mode input sits at the rail, so no inner node is
* left floating between edges in loop mode, also with kick tied off in the Q path.

* zero mode, cal without kick
Xn1 zero calb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static
Xn2 zero kick vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static
Xp1 zero calb m1 vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static
Xp2 m1 kick vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static

* outp to vrefp, low for q or kick: aoi21, slow fall
Xn3 pp q m3 vss sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ weak series pair, late turn-on
Xn4 m3 calb vss vss sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as Xn3
Xn5 pp kick vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static
Xp3 pp q m4 vdd sg13_hv_pmos w=6u l=0.4u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ strong, early turn-off
Xp4 pp calb m4 vdd sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static
Xp5 m4 kick vdd vdd sg13_hv_pmos w=6u l=0.4u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ static, as wide as Xp3 so it adds no delay

* outp to vrefn, high for qb in loop mode: nor2, fast fall
Xn6 pn q vss vss sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ strong, early turn-off
Xn7 pn cal vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static
Xp6 m6 cal vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ static
Xp7 pn q m6 vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ weak series pair, late turn-on

* outn to vrefp, low for qb in loop mode: nand2, slow fall
Xn8 np qb m8 vss sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ weak series pair, late turn-on
Xn9 m8 calb vss vss sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as Xn8
Xp8 np qb vdd vdd sg13_hv_pmos w=3u l=0.4u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ strong, early turn-off
Xp9 np calb vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static

* outn to vrefn, high for q or kick: oai21, fast fall
Xn10 nn qb m10 vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ strong, early turn-off
Xn11 nn cal m10 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static
Xn12 m10 kickb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as Xn10
Xp10 nn qb m12 vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ weak series pair, late turn-on
Xp11 m12 cal vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ static, as Xp10
Xp12 nn kickb vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static

* output switches
* The PMOS wells sit on vrefp, not vdd, so the body effect does not slow the rising output.
Xp20 outp pp vrefp vrefp sg13_hv_pmos w=10u l=0.4u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.4u $ edge under 300 ps at ss_hot into 70 fF
Xn20 outp pn vrefn vss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u $ as Xp20, the source at 1.2 V costs it body effect
Xn21 outp zero vcm vss sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.4u $ zero mode; a 1 um switch let gd couple 5% of the calibration ring back into stage 1, enough to sustain it at ss_hot
Xp22 outn np vrefp vrefp sg13_hv_pmos w=10u l=0.4u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.4u $ as Xp20
Xn22 outn nn vrefn vss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u $ as Xn20
Xn23 outn zero vcm vss sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.4u $ as Xn21
.ends
