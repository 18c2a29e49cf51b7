gc linearity on gc_core
.param b4=0 b3=0 b2=0 b1=0 b0=0

* supplies and bias. The bias block is part of the testbench: the configurations that list it as
* a cell simulate their own copy, and the drawn core's configuration simulates this one.
.include $ROOT/analog/bias.spice
.include $ROOT/analog/rdeg.spice
Vdd vdd 0 {vdd}
Ib vdd ib 10u
Xb ib nb pb nc pc nt c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b vdd 0 bias

* trim code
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

* Q node driven through 1 kohm a side, I node held at vcm through the ammeters
Vid vid 0 0
Eqp xqp 0 vol='1.65+v(vid)/2'
Eqn xqn 0 vol='1.65-v(vid)/2'
Rqp xqp qp 1k
Rqn xqn qn 1k
Vip ip 0 1.65
Vin in 0 1.65
Xcore ip in qp qn c4b c3b c2b c1b c0b nt pb nc pc xp xn xp xn vdd 0 gc_core

.control
set num_threads=1
let worst = -1

* code 0
alterparam b4=0
alterparam b3=0
alterparam b2=0
alterparam b1=0
alterparam b0=0
reset
dc vid -0.5 0.5 0.01
let io = -(i(vip)-i(vin))/2
let g = deriv(io)
let g0 = g[50]
let inband = abs(v(vid)) le 0.4501
let e = 100*vecmax(inband*abs(g-g0))/g0
let gu = g0*1e6
echo "code 0: gc $&gu uS, incremental error $&e %"
if e > worst
  let worst = e
end

* code 16
alterparam b4=1
reset
dc vid -0.5 0.5 0.01
let io = -(i(vip)-i(vin))/2
let g = deriv(io)
let g0 = g[50]
let inband = abs(v(vid)) le 0.4501
let e = 100*vecmax(inband*abs(g-g0))/g0
let gu = g0*1e6
echo "code 16: gc $&gu uS, incremental error $&e %"
if e > worst
  let worst = e
end

* code 31
alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=1
reset
dc vid -0.5 0.5 0.01
let io = -(i(vip)-i(vin))/2
let g = deriv(io)
let g0 = g[50]
let inband = abs(v(vid)) le 0.4501
let e = 100*vecmax(inband*abs(g-g0))/g0
let gu = g0*1e6
echo "code 31: gc $&gu uS, incremental error $&e %"
if e > worst
  let worst = e
end

echo "gm_error_pct = $&worst"
.endc
.end
