* track and latch comparator
.subckt comparator inp inn clk q qb vdd vss

* clocked tail
Xn0 tail clk vss vss sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ decides within 0.5 ns at ss_hot

* input pair
Xn1 da inp tail vss sg13_hv_nmos w=6u l=1u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u $ 6 um2 at L = 1 um, shared drain keeps da small
Xn2 db inn tail vss sg13_hv_nmos w=6u l=1u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u $ as Xn1

* regenerative pairs
* The NMOS pair sets most of the offset, so it is wider and longer than the PMOS pair.
Xn3 xa xb da vss sg13_hv_nmos w=3u l=0.6u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 1.8 um2, 10 mV sigma at the input with Xn1
Xn4 xb xa db vss sg13_hv_nmos w=3u l=0.6u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as Xn3
Xp3 xa xb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small, its offset is a quarter of Xn3's
Xp4 xb xa vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as Xn3

* reset all four nodes high while clk is low
Xp5 xa clk vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ resets within the 4 ns low phase
Xp6 xb clk vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as Xp5
Xp7 da clk vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as Xp5
Xp8 db clk vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as Xp5

* output inverters, both low during reset
Xn5 q xa vss vss sg13_hv_nmos w=0.8u l=0.45u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ drives two latch write gates
Xp9 q xa vdd vdd sg13_hv_pmos w=1.6u l=0.4u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ fast rise, the latch opens soon after
Xn6 qb xb vss vss sg13_hv_nmos w=0.8u l=0.45u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ as Xn5
Xp10 qb xb vdd vdd sg13_hv_pmos w=1.6u l=0.4u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ as Xp9
.ends
