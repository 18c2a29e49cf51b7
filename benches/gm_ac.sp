transconductors at 4.1 MHz
.param b4=1 b3=0 b2=0 b1=0 b0=0

* supplies, bias block and trim code
Vdd vdd 0 {vdd}
Ib vdd ib 10u
Vcm vcm 0 1.65
Xb ib nb pb nc pc nt c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b vdd 0 bias
V4 c4 0 {vdd*b4}
V3 c3 0 {vdd*b3}
V2 c2 0 {vdd*b2}
V1 c1 0 {vdd*b1}
V0 c0 0 {vdd*b0}
V4b c4b 0 {vdd*(1-b4)}
V3b c3b 0 {vdd*(1-b3)}
V2b c2b 0 {vdd*(1-b2)}
V1b c1b 0 {vdd*(1-b1)}
V0b c0b 0 {vdd*(1-b0)}
Vid vid 0 dc 0 ac 1

* g1, inputs driven through 1 kohm, outputs held by the ammeters
Eg1p xg1p vcm vid 0 0.5
Eg1n xg1n vcm vid 0 -0.5
Rg1p xg1p g1_ip 1k
Rg1n xg1n g1_in 1k
Vog1p g1_op vcm dc 0 ac 0
Vog1n g1_on vcm dc 0 ac 0 180
Xxg1 g1_ip g1_in g1_op g1_on g1_rp g1_rn g1_rp g1_rn nt pb nc pc vdd 0 gm i1=1.5u isrc=17.7u if0=17u
XRxg1 g1_rp g1_rn xg1_ma xg1_mb c4b c3b c2b c1b c0b 0 rdeg rn0=42.6k

* gd, inputs driven through 300 ohm like the DAC, outputs held by the ammeters
Egdp xgdp vcm vid 0 0.5
Egdn xgdn vcm vid 0 -0.5
Rgdp xgdp gd_ip 300
Rgdn xgdn gd_in 300
Vogdp gd_op vcm dc 0 ac 0
Vogdn gd_on vcm dc 0 ac 0 180
Xxgd gd_ip gd_in gd_op gd_on gd_rp gd_rn gd_rp gd_rn nt pb nc pc vdd 0 gm i1=6u isrc=26.8u if0=21u w1=40u wx=20u lf=0.45u
XRxgd gd_rp gd_rn xgd_ma xgd_mb c4b c3b c2b c1b c0b 0 rdeg rn0=42.6k

* g1b, inputs driven through 1 kohm, outputs held by the ammeters
Eg1bp xg1bp vcm vid 0 0.5
Eg1bn xg1bn vcm vid 0 -0.5
Rg1bp xg1bp g1b_ip 1k
Rg1bn xg1bn g1b_in 1k
Vog1bp g1b_op vcm dc 0 ac 0
Vog1bn g1b_on vcm dc 0 ac 0 180
Xxg1b g1b_ip g1b_in g1b_op g1b_on g1b_rp g1b_rn g1b_rp g1b_rn nt pb nc pc vdd 0 gm i1=1.5u isrc=11.7u if0=10.7u
XRxg1b g1b_rp g1b_rn xg1b_ma xg1b_mb c4b c3b c2b c1b c0b 0 rdeg rn0=42.6k

* g2, inputs driven through 1 kohm, outputs held by the ammeters
Eg2p xg2p vcm vid 0 0.5
Eg2n xg2n vcm vid 0 -0.5
Rg2p xg2p g2_ip 1k
Rg2n xg2n g2_in 1k
Vog2p g2_op vcm dc 0 ac 0
Vog2n g2_on vcm dc 0 ac 0 180
Xxg2 g2_ip g2_in g2_op g2_on g2_rp g2_rn g2_rp g2_rn nb pb nc pc vdd 0 gm i1=0.4u isrc=2.7u if0=2.2u
XRxg2 g2_rp g2_rn xg2_ma xg2_mb c4b c3b c2b c1b c0b 0 rdeg_hi rn0=438.3k

* gb1, inputs driven through 1 kohm, outputs held by the ammeters
Egb1p xgb1p vcm vid 0 0.5
Egb1n xgb1n vcm vid 0 -0.5
Rgb1p xgb1p gb1_ip 1k
Rgb1n xgb1n gb1_in 1k
Vogb1p gb1_op vcm dc 0 ac 0
Vogb1n gb1_on vcm dc 0 ac 0 180
Xxgb1 gb1_ip gb1_in gb1_op gb1_on gb1_rp gb1_rn gb1_rp gb1_rn nb pb nc pc vdd 0 gm i1=0.2u isrc=0.93u if0=0.7u
XRxgb1 gb1_rp gb1_rn xgb1_ma xgb1_mb c4b c3b c2b c1b c0b 0 rdeg_hi rn0=1.42meg

* gc, inputs driven through 1 kohm, outputs held by the ammeters
Egcp xgcp vcm vid 0 0.5
Egcn xgcn vcm vid 0 -0.5
Rgcp xgcp gc_ip 1k
Rgcn xgcn gc_in 1k
Vogcp gc_op vcm dc 0 ac 0
Vogcn gc_on vcm dc 0 ac 0 180
Xxgc gc_ip gc_in gc_op gc_on gc_rp gc_rn gc_rp gc_rn nt pb nc pc vdd 0 gm i1=1.5u isrc=15.8u if0=20u
XRxgc gc_rp gc_rn xgc_ma xgc_mb c4b c3b c2b c1b c0b 0 rdeg rn0=30.0k
XCxgc xgc_ma xgc_mb cap_cmim w=7u l=7u

* gm1, inputs driven through 1 kohm, outputs held by the ammeters
Egm1p xgm1p vcm vid 0 0.5
Egm1n xgm1n vcm vid 0 -0.5
Rgm1p xgm1p gm1_ip 1k
Rgm1n xgm1n gm1_in 1k
Vogm1p gm1_op vcm dc 0 ac 0
Vogm1n gm1_on vcm dc 0 ac 0 180
Xxgm1 gm1_ip gm1_in gm1_op gm1_on gm1_rp gm1_rn gm1_rp gm1_rn nt pb nc pc vdd 0 gm i1=1.5u isrc=11.1u if0=10.1u fsink=1
XRxgm1 gm1_rp gm1_rn xgm1_ma xgm1_mb c4b c3b c2b c1b c0b 0 rdeg rn0=44.0k

* gm2, inputs driven through 1 kohm, outputs held by the ammeters
Egm2p xgm2p vcm vid 0 0.5
Egm2n xgm2n vcm vid 0 -0.5
Rgm2p xgm2p gm2_ip 1k
Rgm2n xgm2n gm2_in 1k
Vogm2p gm2_op vcm dc 0 ac 0
Vogm2n gm2_on vcm dc 0 ac 0 180
Xxgm2 gm2_ip gm2_in gm2_op gm2_on gm2_rp gm2_rn gm2_rp gm2_rn nt pb nc pc vdd 0 gm i1=1.5u isrc=7.4u if0=6.25u fsink=1
XRxgm2 gm2_rp gm2_rn xgm2_ma xgm2_mb c4b c3b c2b c1b c0b 0 rdeg rn0=72.6k

.control
set num_threads=1
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=1
reset

* transadmittance with the outputs held
alter vid acmag=1
alter vog1p acmag=0
alter vog1n acmag=0
alter vog1bp acmag=0
alter vog1bn acmag=0
alter vog2p acmag=0
alter vog2n acmag=0
alter vogb1p acmag=0
alter vogb1n acmag=0
alter vogcp acmag=0
alter vogcn acmag=0
alter vogm1p acmag=0
alter vogm1n acmag=0
alter vogm2p acmag=0
alter vogm2n acmag=0
ac lin 1 4.1meg 4.1meg
let y_g1 = (i(vog1p)-i(vog1n))/2
let mag_g1 = mag(y_g1)*1e6
let lag_g1 = -ph(y_g1)*180/pi
let y_g1b = (i(vog1bp)-i(vog1bn))/2
let mag_g1b = mag(y_g1b)*1e6
let lag_g1b = -ph(y_g1b)*180/pi
let y_g2 = (i(vog2p)-i(vog2n))/2
let mag_g2 = mag(y_g2)*1e6
let lag_g2 = -ph(y_g2)*180/pi
let y_gb1 = (i(vogb1p)-i(vogb1n))/2
let mag_gb1 = mag(y_gb1)*1e6
let lag_gb1 = -ph(y_gb1)*180/pi
let y_gc = (i(vogcp)-i(vogcn))/2
let mag_gc = mag(y_gc)*1e6
let lag_gc = -ph(y_gc)*180/pi
let y_gm1 = (i(vogm1p)-i(vogm1n))/2
let mag_gm1 = mag(y_gm1)*1e6
let lag_gm1 = -ph(y_gm1)*180/pi
let y_gm2 = (i(vogm2p)-i(vogm2n))/2
let mag_gm2 = mag(y_gm2)*1e6
let lag_gm2 = -ph(y_gm2)*180/pi

* output conductance with the inputs at rest
alter vid acmag=0
alter vog1p acmag=0.5
alter vog1n acmag=0.5
alter vog1bp acmag=0.5
alter vog1bn acmag=0.5
alter vog2p acmag=0.5
alter vog2n acmag=0.5
alter vogb1p acmag=0.5
alter vogb1n acmag=0.5
alter vogcp acmag=0.5
alter vogcn acmag=0.5
alter vogm1p acmag=0.5
alter vogm1n acmag=0.5
alter vogm2p acmag=0.5
alter vogm2n acmag=0.5
ac lin 1 4.1meg 4.1meg
let gout_g1 = -real((i(vog1p)-i(vog1n))/2)*1e6
let gout_g1b = -real((i(vog1bp)-i(vog1bn))/2)*1e6
let gout_g2 = -real((i(vog2p)-i(vog2n))/2)*1e6
let gout_gb1 = -real((i(vogb1p)-i(vogb1n))/2)*1e6
let gout_gc = -real((i(vogcp)-i(vogcn))/2)*1e6
let gout_gm1 = -real((i(vogm1p)-i(vogm1n))/2)*1e6
let gout_gm2 = -real((i(vogm2p)-i(vogm2n))/2)*1e6

* report
let m = ac1.mag_g1
let l = ac1.lag_g1
let go = gout_g1
echo "g1_gm_us = $&m"
echo "g1_lag_deg = $&l"
echo "g1_gout_us = $&go"
let m = ac1.mag_g1b
let l = ac1.lag_g1b
let go = gout_g1b
echo "g1b_gm_us = $&m"
echo "g1b_lag_deg = $&l"
echo "g1b_gout_us = $&go"
let m = ac1.mag_g2
let l = ac1.lag_g2
let go = gout_g2
echo "g2_gm_us = $&m"
echo "g2_lag_deg = $&l"
echo "g2_gout_us = $&go"
let m = ac1.mag_gb1
let l = ac1.lag_gb1
let go = gout_gb1
echo "gb1_gm_us = $&m"
echo "gb1_lag_deg = $&l"
echo "gb1_gout_us = $&go"
let m = ac1.mag_gc
let l = ac1.lag_gc
let go = gout_gc
echo "gc_gm_us = $&m"
echo "gc_lag_deg = $&l"
echo "gc_gout_us = $&go"
let m = ac1.mag_gm1
let l = ac1.lag_gm1
let go = gout_gm1
echo "gm1_gm_us = $&m"
echo "gm1_lag_deg = $&l"
echo "gm1_gout_us = $&go"
let m = ac1.mag_gm2
let l = ac1.lag_gm2
let go = gout_gm2
echo "gm2_gm_us = $&m"
echo "gm2_lag_deg = $&l"
echo "gm2_gout_us = $&go"

* net stage damping g2 + g_out - gc sin(lag), outputs on each node: stage 1 g1 gd g2 gb1 gc, stage 2 g1b g2 gc
let g2re = ac1.mag_g2*cos(ac1.lag_g2*pi/180)
let gcs = ac1.mag_gc*sin(ac1.lag_gc*pi/180)
let damp1 = g2re + 2*gout_g1 + gout_g2 + gout_gb1 + gout_gc - gcs
let damp2 = g2re + gout_g1b + gout_g2 + gout_gc - gcs
echo "stage1_damping_us = $&damp1"
echo "stage2_damping_us = $&damp2"

* gd at half the clock rate: lag beyond the 4.1 MHz lag as a time, and gain against 4.1 MHz.
* Two linear points give one row in ngspice, so the sweep takes a third point past 62.5 MHz.
alter vid acmag=1
alter vogdp acmag=0
alter vogdn acmag=0
ac lin 3 4.1meg 120.9meg
let y_gd = (i(vogdp)-i(vogdn))/2
let lag_gd = -ph(y_gd)*180/pi
let delay = (lag_gd[1]-lag_gd[0])/360/62.5e6*1e9
let peak = mag(y_gd[1])/mag(y_gd[0])
echo "gd_delay_62m_ns = $&delay"
echo "gd_gain_62m = $&peak"
.endc
.end
