* feedback dac
.subckt dac q qb cal calb kick kickb vrefp vrefn vcm outp outn vdd vss

* Each output is a PMOS to vrefp and an NMOS to vrefn whose gates move together in loop mode.
* A gate between 1.2 and 2.1 V turns both off, and each gate's driver is skewed so that its
* switch turns off before the other turns on, so vrefp and vrefn are never bridged.

* zero mode, cal without kick
Xn1 zero calb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static
Xn2 zero kick vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static
Xp1 m1 calb vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static
Xp2 zero kick m1 vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static

* outp to vrefp, low for q or kick: aoi21, slow fall
Xn3 pp q m3 vss sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ weak series pair, late turn-on
Xn4 m3 calb vss vss sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as Xn3
Xn5 pp kick vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static
Xp3 m4 q vdd vdd sg13_hv_pmos w=6u l=0.4u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ strong, early turn-off
Xp4 m4 calb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static
Xp5 pp kick m4 vdd sg13_hv_pmos w=6u l=0.4u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ as Xp3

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
Xp10 m12 qb vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ weak series pair, late turn-on
Xp11 nn cal m12 vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as Xp10
Xp12 nn kickb vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static

* output switches
Xp20 outp pp vrefp vdd sg13_hv_pmos w=8u l=0.4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u $ about 1.5 kohm at 2.1 V
Xn20 outp pn vrefn vss sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ about 1 kohm at 1.2 V
Xn21 outp zero vcm vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static, zero mode
Xp22 outn np vrefp vdd sg13_hv_pmos w=8u l=0.4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u $ as Xp20
Xn22 outn nn vrefn vss sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as Xn20
Xn23 outn zero vcm vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as Xn21
.ends
