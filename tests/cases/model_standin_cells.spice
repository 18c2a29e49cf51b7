* ideal stand-ins for the model bench's transconductor deck
* gm and gm_drawn are if0 in S, with a pole of i1 x 1e-4 s behind a noisy 10 kohm on the plus input

.subckt gm inp inn outp outn rp rn fp fn nsrc pbias ncas pcas vdd vss
+ i1=1.5u isrc=20u if0=18u fsink=0.95 nq=4 w1=10u l1=0.5u lf=0.6u wx=0.3u
Rn inp x 10k
Gi 0 y x inn 1
Ry y 0 1 noisy=0
Cy y 0 {i1*1e-4}
Gp 0 outp y 0 {if0}
Gn outn 0 y 0 {if0}
Rk rp 0 1meg noisy=0
Rl rn 0 1meg noisy=0
.ends

.subckt gm_drawn inp inn outp outn rp rn fp fn nsrc pbias ncas pcas vdd vss
+ i1=1.5u isrc=20u if0=18u fsink=0.95 nq=4 w1=10u l1=0.5u lf=0.6u wx=0.3u
Rn inp x 10k
Gi 0 y x inn 1
Ry y 0 1 noisy=0
Cy y 0 {i1*1e-4}
Gp 0 outp y 0 {if0}
Gn outn 0 y 0 {if0}
Rk rp 0 1meg noisy=0
Rl rn 0 1meg noisy=0
.ends

.subckt rdeg rp rn ma mb c4b c3b c2b c1b c0b vss rn0=30k
Ra ma 0 1meg noisy=0
Rb mb 0 1meg noisy=0
.ends

.subckt rdeg_hi rp rn ma mb c4b c3b c2b c1b c0b vss rn0=438k
Ra ma 0 1meg noisy=0
Rb mb 0 1meg noisy=0
.ends

.subckt cap_cmim a b w=1u l=1u
C1 a b 1f
.ends

.subckt bias ibias nbias pbias ncas pcas ntrk c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b vdd vss
Ri ibias 0 1meg noisy=0
Rn nbias 0 1meg noisy=0
Rp pbias 0 1meg noisy=0
Rnc ncas 0 1meg noisy=0
Rpc pcas 0 1meg noisy=0
Rt ntrk 0 1meg noisy=0
.ends

.subckt dac_to_y outp outn yp yn c4b c3b c2b c1b c0b vss
Ryn outp yn 59k noisy=0
Ryp outn yp 59k noisy=0
.ends
