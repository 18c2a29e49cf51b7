* level shifter up
.subckt lsup a y yb vddd vdd vss

* input complement on vddd
Xn1 ab a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.25p as=0.25p pd=2.16u ps=2.16u $ minimum lv inverter
Xp1 ab a vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.38p as=0.38p pd=2.92u ps=2.92u $ balanced with Xn1

* pull-down pair and cross-coupled loads
Xn2 x a vss vss sg13_hv_nmos w=12u l=0.45u ng=4 ad=2.28p as=3.42p pd=15.04u ps=19.56u $ gate sees 1.08 V at ss_hot, four fingers keep x small
Xn3 xb ab vss vss sg13_hv_nmos w=8u l=0.45u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u $ falling clock only, no speed needed
Xp2 x xb vdd vdd sg13_hv_pmos w=0.6u l=0.4u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ weak so the pull-down wins at ss_cold
Xp3 xb x vdd vdd sg13_hv_pmos w=0.6u l=0.4u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as Xp2

* true and complement outputs
* Each output rises from its fast, pulled-down side and falls late from the slow side. The
* quantizer uses the late fall of yb as its delayed latch clock.
Xn4 y x vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ falling clock only resets the comparators, light load on x
Xp4 y x vdd vdd sg13_hv_pmos w=6u l=0.4u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u $ fast rise for the sampling edge into both paths
Xn5 yb xb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ latch-clock load of both paths
Xp5 yb xb vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as Xn5
.ends
