* output latch
.subckt dlatch d db clkb hold holdb q qb vdd vss

* enable, late clock edge gated by hold
* The weak nor sets the delay on a light node, and two inverters square the edge, so the writes
* start at once when the enable arrives instead of following a slow ramp on the foot gate.
Xp1 m1 clkb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ series pair, sets the enable delay, 100 ps after the slowest decision at ff_hot
Xp2 e0 hold m1 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as Xp1
Xn1 e0 clkb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ closes early on the falling clock
Xn2 e0 hold vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ keeps the latch closed while hold

* square the enable
Xn12 enb e0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum, light load and little crowbar on the slow node
Xp3 enb e0 vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as Xn12
Xn13 en enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ fall only closes the writes
Xp4 en enb vdd vdd sg13_hv_pmos w=3u l=0.4u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ sharp rise into the foot and the head

* pull-down writes through a shared foot
* The comparator outputs are both low while it resets, so the latch holds with the enable open.
Xn3 w en vss vss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u $ shared foot, twice a write device
Xn4 qb d w vss sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ overpowers the core pull-up within 300 ps at ss_hot
Xn5 q db w vss sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as Xn4

* follower pull-ups lift the other side at the same time
Xn9 u en vdd vss sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ shared head
Xn10 q d u vss sg13_hv_nmos w=1.5u l=0.45u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ lifts q to about 2 V, the core does the rest
Xn11 qb db u vss sg13_hv_nmos w=1.5u l=0.45u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ as Xn10

* core
Xn6 q qb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds the low side only
Xp6 q qb vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ completes the high side, small so the write wins early
Xn7 qb q vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as Xn6
Xp7 qb q vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as Xp6

* reset to 0 while hold
Xn8 q hold vss vss sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ overpowers the core pull-up
Xp8 qb holdb vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ helps the core
.ends
