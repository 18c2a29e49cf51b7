* level shifter down
.subckt lsdn a y vddd vdd vss

* thick-oxide inverter on vddd takes the 3.3 V input
Xn1 ab a vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ thick oxide takes the 3.3 V gate
Xp1 ab a vddd vddd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ wide so the 1.08 V supply still pulls ab up quickly

* restore the edge on vddd
Xn2 y ab vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.25p as=0.25p pd=2.16u ps=2.16u $ stdcell-sized inverter for the flip-flop input
Xp2 y ab vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.38p as=0.38p pd=2.92u ps=2.92u $ 1.5 times the NMOS for equal edges
.ends
