transconductor linearity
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
Vid vid 0 0

* gd, inputs driven through 1 kohm, outputs held by the ammeters
Egdp xgdp vcm vid 0 0.5
Egdn xgdn vcm vid 0 -0.5
Rgdp xgdp gd_ip 1k
Rgdn xgdn gd_in 1k
Vogdp gd_op vcm dc 0
Vogdn gd_on vcm dc 0
Xxgd gd_ip gd_in gd_op gd_on gd_rp gd_rn gd_rp gd_rn nt pb nc pc vdd 0 gm i1=6u isrc=26.8u if0=21u w1=40u wx=20u lf=0.45u
XRxgd gd_rp gd_rn xgd_ma xgd_mb c4b c3b c2b c1b c0b 0 rdeg rn0=42.6k

* g2, inputs driven through 1 kohm, outputs held by the ammeters
Eg2p xg2p vcm vid 0 0.5
Eg2n xg2n vcm vid 0 -0.5
Rg2p xg2p g2_ip 1k
Rg2n xg2n g2_in 1k
Vog2p g2_op vcm dc 0
Vog2n g2_on vcm dc 0
Xxg2 g2_ip g2_in g2_op g2_on g2_rp g2_rn g2_rp g2_rn nb pb nc pc vdd 0 gm i1=0.4u isrc=2.7u if0=2.2u
XRxg2 g2_rp g2_rn xg2_ma xg2_mb c4b c3b c2b c1b c0b 0 rdeg_hi rn0=438.3k

* gb1, inputs driven through 1 kohm, outputs held by the ammeters
Egb1p xgb1p vcm vid 0 0.5
Egb1n xgb1n vcm vid 0 -0.5
Rgb1p xgb1p gb1_ip 1k
Rgb1n xgb1n gb1_in 1k
Vogb1p gb1_op vcm dc 0
Vogb1n gb1_on vcm dc 0
Xxgb1 gb1_ip gb1_in gb1_op gb1_on gb1_rp gb1_rn gb1_rp gb1_rn nb pb nc pc vdd 0 gm i1=0.2u isrc=0.93u if0=0.7u
XRxgb1 gb1_rp gb1_rn xgb1_ma xgb1_mb c4b c3b c2b c1b c0b 0 rdeg_hi rn0=1.42meg

* gm1, inputs driven through 1 kohm, outputs held by the ammeters
Egm1p xgm1p vcm vid 0 0.5
Egm1n xgm1n vcm vid 0 -0.5
Rgm1p xgm1p gm1_ip 1k
Rgm1n xgm1n gm1_in 1k
Vogm1p gm1_op vcm dc 0
Vogm1n gm1_on vcm dc 0
Xxgm1 gm1_ip gm1_in gm1_op gm1_on gm1_rp gm1_rn gm1_rp gm1_rn nt pb nc pc vdd 0 gm i1=1.5u isrc=11.1u if0=10.1u fsink=1
XRxgm1 gm1_rp gm1_rn xgm1_ma xgm1_mb c4b c3b c2b c1b c0b 0 rdeg rn0=44.0k

* gm2, inputs driven through 1 kohm, outputs held by the ammeters
Egm2p xgm2p vcm vid 0 0.5
Egm2n xgm2n vcm vid 0 -0.5
Rgm2p xgm2p gm2_ip 1k
Rgm2n xgm2n gm2_in 1k
Vogm2p gm2_op vcm dc 0
Vogm2n gm2_on vcm dc 0
Xxgm2 gm2_ip gm2_in gm2_op gm2_on gm2_rp gm2_rn gm2_rp gm2_rn nt pb nc pc vdd 0 gm i1=1.5u isrc=7.4u if0=6.25u fsink=1
XRxgm2 gm2_rp gm2_rn xgm2_ma xgm2_mb c4b c3b c2b c1b c0b 0 rdeg rn0=72.6k

* rppd cells at their peak input, feedback drains through ammeters
Vpk pk 0 1
Efg1p fg1_ip vcm pk 0 0.36
Efg1n fg1_in vcm pk 0 -0.36
Xfg1 fg1_ip fg1_in vcm vcm fg1_rp fg1_rn fg1_fp fg1_fn nt pb nc pc vdd 0 gm i1=1.5u isrc=17.7u if0=17u
XRfg1 fg1_rp fg1_rn fg1_ma fg1_mb c4b c3b c2b c1b c0b 0 rdeg rn0=42.6k
Vffg1p fg1_fp fg1_rp 0
Vffg1n fg1_fn fg1_rn 0
Efgdp fgd_ip vcm pk 0 0.45
Efgdn fgd_in vcm pk 0 -0.45
Xfgd fgd_ip fgd_in vcm vcm fgd_rp fgd_rn fgd_fp fgd_fn nt pb nc pc vdd 0 gm i1=6u isrc=26.8u if0=21u w1=40u wx=20u lf=0.45u
XRfgd fgd_rp fgd_rn fgd_ma fgd_mb c4b c3b c2b c1b c0b 0 rdeg rn0=42.6k
Vffgdp fgd_fp fgd_rp 0
Vffgdn fgd_fn fgd_rn 0
Efg1bp fg1b_ip vcm pk 0 0.225
Efg1bn fg1b_in vcm pk 0 -0.225
Xfg1b fg1b_ip fg1b_in vcm vcm fg1b_rp fg1b_rn fg1b_fp fg1b_fn nt pb nc pc vdd 0 gm i1=1.5u isrc=11.7u if0=10.7u
XRfg1b fg1b_rp fg1b_rn fg1b_ma fg1b_mb c4b c3b c2b c1b c0b 0 rdeg rn0=42.6k
Vffg1bp fg1b_fp fg1b_rp 0
Vffg1bn fg1b_fn fg1b_rn 0
Efgcp fgc_ip vcm pk 0 0.225
Efgcn fgc_in vcm pk 0 -0.225
Xfgc fgc_ip fgc_in vcm vcm fgc_rp fgc_rn fgc_fp fgc_fn nt pb nc pc vdd 0 gm i1=1.5u isrc=15.8u if0=20u
XRfgc fgc_rp fgc_rn fgc_ma fgc_mb c4b c3b c2b c1b c0b 0 rdeg rn0=30.0k
Vffgcp fgc_fp fgc_rp 0
Vffgcn fgc_fn fgc_rn 0
Efgm1p fgm1_ip vcm pk 0 0.225
Efgm1n fgm1_in vcm pk 0 -0.225
Xfgm1 fgm1_ip fgm1_in vcm vcm fgm1_rp fgm1_rn fgm1_fp fgm1_fn nt pb nc pc vdd 0 gm i1=1.5u isrc=11.1u if0=10.1u fsink=1
XRfgm1 fgm1_rp fgm1_rn fgm1_ma fgm1_mb c4b c3b c2b c1b c0b 0 rdeg rn0=44.0k
Vffgm1p fgm1_fp fgm1_rp 0
Vffgm1n fgm1_fn fgm1_rn 0
Efgm2p fgm2_ip vcm pk 0 0.225
Efgm2n fgm2_in vcm pk 0 -0.225
Xfgm2 fgm2_ip fgm2_in vcm vcm fgm2_rp fgm2_rn fgm2_fp fgm2_fn nt pb nc pc vdd 0 gm i1=1.5u isrc=7.4u if0=6.25u fsink=1
XRfgm2 fgm2_rp fgm2_rn fgm2_ma fgm2_mb c4b c3b c2b c1b c0b 0 rdeg rn0=72.6k
Vffgm2p fgm2_fp fgm2_rp 0
Vffgm2n fgm2_fn fgm2_rn 0

.control
set num_threads=1
let worst_gd = -1
let worst_g2 = -1
let worst_gb1 = -1
let worst_gm1 = -1
let worst_gm2 = -1
let worst_if0 = 99

* code 0
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
reset
dc vid -0.95 0.95 0.01
let inband = abs(v(vid)) le 0.9001
let io = (i(vogdp)-i(vogdn))/2
let g = deriv(io)
let g0 = g[95]
let e = 100*vecmax(inband*abs(g-g0))/g0
let gu = g0*1e6
echo "code 0: gd $&gu uS, incremental error $&e % over +-0.9 V"
if e > worst_gd
  let worst_gd = e
end

* code 4
alterparam b0=0
alterparam b1=0
alterparam b2=1
alterparam b3=0
alterparam b4=0
reset
dc vid -0.95 0.95 0.01
let inband = abs(v(vid)) le 0.9001
let io = (i(vogdp)-i(vogdn))/2
let g = deriv(io)
let g0 = g[95]
let e = 100*vecmax(inband*abs(g-g0))/g0
let gu = g0*1e6
echo "code 4: gd $&gu uS, incremental error $&e % over +-0.9 V"
if e > worst_gd
  let worst_gd = e
end

* code 16
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=1
reset
dc vid -0.95 0.95 0.01
let inband = abs(v(vid)) le 0.9001
let io = (i(vogdp)-i(vogdn))/2
let g = deriv(io)
let g0 = g[95]
let e = 100*vecmax(inband*abs(g-g0))/g0
let gu = g0*1e6
echo "code 16: gd $&gu uS, incremental error $&e % over +-0.9 V"
if e > worst_gd
  let worst_gd = e
end

* code 31
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
reset
dc vid -0.95 0.95 0.01
let inband = abs(v(vid)) le 0.9001
let io = (i(vogdp)-i(vogdn))/2
let g = deriv(io)
let g0 = g[95]
let e = 100*vecmax(inband*abs(g-g0))/g0
let gu = g0*1e6
echo "code 31: gd $&gu uS, incremental error $&e % over +-0.9 V"
if e > worst_gd
  let worst_gd = e
end

* code 0
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
reset
dc vid -0.50 0.50 0.01
let inband = abs(v(vid)) le 0.4501
let io = (i(vog2p)-i(vog2n))/2
let g = deriv(io)
let g0 = g[50]
let e = 100*vecmax(inband*abs(g-g0))/g0
let gu = g0*1e6
echo "code 0: g2 $&gu uS, incremental error $&e % over +-0.45 V"
if e > worst_g2
  let worst_g2 = e
end
let io = (i(vogb1p)-i(vogb1n))/2
let g = deriv(io)
let g0 = g[50]
let e = 100*vecmax(inband*abs(g-g0))/g0
let gu = g0*1e6
echo "code 0: gb1 $&gu uS, incremental error $&e % over +-0.45 V"
if e > worst_gb1
  let worst_gb1 = e
end

* code 16
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=1
reset
dc vid -0.50 0.50 0.01
let inband = abs(v(vid)) le 0.4501
let io = (i(vog2p)-i(vog2n))/2
let g = deriv(io)
let g0 = g[50]
let e = 100*vecmax(inband*abs(g-g0))/g0
let gu = g0*1e6
echo "code 16: g2 $&gu uS, incremental error $&e % over +-0.45 V"
if e > worst_g2
  let worst_g2 = e
end
let io = (i(vogb1p)-i(vogb1n))/2
let g = deriv(io)
let g0 = g[50]
let e = 100*vecmax(inband*abs(g-g0))/g0
let gu = g0*1e6
echo "code 16: gb1 $&gu uS, incremental error $&e % over +-0.45 V"
if e > worst_gb1
  let worst_gb1 = e
end
let io = (i(vogm1p)-i(vogm1n))/2
let g = deriv(io)
let g0 = g[50]
let e = 100*vecmax(inband*abs(g-g0))/g0
let gu = g0*1e6
echo "code 16: gm1 $&gu uS, incremental error $&e % over +-0.45 V"
if e > worst_gm1
  let worst_gm1 = e
end
let io = (i(vogm2p)-i(vogm2n))/2
let g = deriv(io)
let g0 = g[50]
let e = 100*vecmax(inband*abs(g-g0))/g0
let gu = g0*1e6
echo "code 16: gm2 $&gu uS, incremental error $&e % over +-0.45 V"
if e > worst_gm2
  let worst_gm2 = e
end

* code 31
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
reset
dc vid -0.50 0.50 0.01
let inband = abs(v(vid)) le 0.4501
let io = (i(vog2p)-i(vog2n))/2
let g = deriv(io)
let g0 = g[50]
let e = 100*vecmax(inband*abs(g-g0))/g0
let gu = g0*1e6
echo "code 31: g2 $&gu uS, incremental error $&e % over +-0.45 V"
if e > worst_g2
  let worst_g2 = e
end
let io = (i(vogb1p)-i(vogb1n))/2
let g = deriv(io)
let g0 = g[50]
let e = 100*vecmax(inband*abs(g-g0))/g0
let gu = g0*1e6
echo "code 31: gb1 $&gu uS, incremental error $&e % over +-0.45 V"
if e > worst_gb1
  let worst_gb1 = e
end

* code 4
alterparam b0=0
alterparam b1=0
alterparam b2=1
alterparam b3=0
alterparam b4=0
reset
dc vid -0.50 0.50 0.01
let inband = abs(v(vid)) le 0.4501
let io = (i(vogm1p)-i(vogm1n))/2
let g = deriv(io)
let g0 = g[50]
let e = 100*vecmax(inband*abs(g-g0))/g0
let gu = g0*1e6
echo "code 4: gm1 $&gu uS, incremental error $&e % over +-0.45 V"
if e > worst_gm1
  let worst_gm1 = e
end
let io = (i(vogm2p)-i(vogm2n))/2
let g = deriv(io)
let g0 = g[50]
let e = 100*vecmax(inband*abs(g-g0))/g0
let gu = g0*1e6
echo "code 4: gm2 $&gu uS, incremental error $&e % over +-0.45 V"
if e > worst_gm2
  let worst_gm2 = e
end

* code 28
alterparam b0=0
alterparam b1=0
alterparam b2=1
alterparam b3=1
alterparam b4=1
reset
dc vid -0.50 0.50 0.01
let inband = abs(v(vid)) le 0.4501
let io = (i(vogm1p)-i(vogm1n))/2
let g = deriv(io)
let g0 = g[50]
let e = 100*vecmax(inband*abs(g-g0))/g0
let gu = g0*1e6
echo "code 28: gm1 $&gu uS, incremental error $&e % over +-0.45 V"
if e > worst_gm1
  let worst_gm1 = e
end
let io = (i(vogm2p)-i(vogm2n))/2
let g = deriv(io)
let g0 = g[50]
let e = 100*vecmax(inband*abs(g-g0))/g0
let gu = g0*1e6
echo "code 28: gm2 $&gu uS, incremental error $&e % over +-0.45 V"
if e > worst_gm2
  let worst_gm2 = e
end

* if0 against the peak resistor current, (Ip + In)/(Ip - In) at the peak input
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
reset
op
let ip = i(vffg1p)
let in = i(vffg1n)
let r = (ip+in)/abs(ip-in)
echo "code 0: g1 if0 is $&r times its peak resistor current"
if r < worst_if0
  let worst_if0 = r
end
let ip = i(vffgdp)
let in = i(vffgdn)
let r = (ip+in)/abs(ip-in)
echo "code 0: gd if0 is $&r times its peak resistor current"
if r < worst_if0
  let worst_if0 = r
end
let ip = i(vffg1bp)
let in = i(vffg1bn)
let r = (ip+in)/abs(ip-in)
echo "code 0: g1b if0 is $&r times its peak resistor current"
if r < worst_if0
  let worst_if0 = r
end
let ip = i(vffgcp)
let in = i(vffgcn)
let r = (ip+in)/abs(ip-in)
echo "code 0: gc if0 is $&r times its peak resistor current"
if r < worst_if0
  let worst_if0 = r
end
let ip = i(vffgm1p)
let in = i(vffgm1n)
let r = (ip+in)/abs(ip-in)
echo "code 0: gm1 if0 is $&r times its peak resistor current"
if r < worst_if0
  let worst_if0 = r
end
let ip = i(vffgm2p)
let in = i(vffgm2n)
let r = (ip+in)/abs(ip-in)
echo "code 0: gm2 if0 is $&r times its peak resistor current"
if r < worst_if0
  let worst_if0 = r
end
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=1
reset
op
let ip = i(vffg1p)
let in = i(vffg1n)
let r = (ip+in)/abs(ip-in)
echo "code 16: g1 if0 is $&r times its peak resistor current"
if r < worst_if0
  let worst_if0 = r
end
let ip = i(vffgdp)
let in = i(vffgdn)
let r = (ip+in)/abs(ip-in)
echo "code 16: gd if0 is $&r times its peak resistor current"
if r < worst_if0
  let worst_if0 = r
end
let ip = i(vffg1bp)
let in = i(vffg1bn)
let r = (ip+in)/abs(ip-in)
echo "code 16: g1b if0 is $&r times its peak resistor current"
if r < worst_if0
  let worst_if0 = r
end
let ip = i(vffgcp)
let in = i(vffgcn)
let r = (ip+in)/abs(ip-in)
echo "code 16: gc if0 is $&r times its peak resistor current"
if r < worst_if0
  let worst_if0 = r
end
let ip = i(vffgm1p)
let in = i(vffgm1n)
let r = (ip+in)/abs(ip-in)
echo "code 16: gm1 if0 is $&r times its peak resistor current"
if r < worst_if0
  let worst_if0 = r
end
let ip = i(vffgm2p)
let in = i(vffgm2n)
let r = (ip+in)/abs(ip-in)
echo "code 16: gm2 if0 is $&r times its peak resistor current"
if r < worst_if0
  let worst_if0 = r
end
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
reset
op
let ip = i(vffg1p)
let in = i(vffg1n)
let r = (ip+in)/abs(ip-in)
echo "code 31: g1 if0 is $&r times its peak resistor current"
if r < worst_if0
  let worst_if0 = r
end
let ip = i(vffgdp)
let in = i(vffgdn)
let r = (ip+in)/abs(ip-in)
echo "code 31: gd if0 is $&r times its peak resistor current"
if r < worst_if0
  let worst_if0 = r
end
let ip = i(vffg1bp)
let in = i(vffg1bn)
let r = (ip+in)/abs(ip-in)
echo "code 31: g1b if0 is $&r times its peak resistor current"
if r < worst_if0
  let worst_if0 = r
end
let ip = i(vffgcp)
let in = i(vffgcn)
let r = (ip+in)/abs(ip-in)
echo "code 31: gc if0 is $&r times its peak resistor current"
if r < worst_if0
  let worst_if0 = r
end
let ip = i(vffgm1p)
let in = i(vffgm1n)
let r = (ip+in)/abs(ip-in)
echo "code 31: gm1 if0 is $&r times its peak resistor current"
if r < worst_if0
  let worst_if0 = r
end
let ip = i(vffgm2p)
let in = i(vffgm2n)
let r = (ip+in)/abs(ip-in)
echo "code 31: gm2 if0 is $&r times its peak resistor current"
if r < worst_if0
  let worst_if0 = r
end

* report; gm_error_pct is the feedforward pair
let wf = worst_gm1
if worst_gm2 > wf
  let wf = worst_gm2
end
echo "gd_error_pct = $&worst_gd"
echo "g2_error_pct = $&worst_g2"
echo "gb1_error_pct = $&worst_gb1"
echo "gm_error_pct = $&wf"
echo "if0_ratio_min = $&worst_if0"
.endc
.end
