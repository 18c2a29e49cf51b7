gc local loop margin on gc_core
.param b4=0 b3=0 b2=0 b1=0 b0=0

* supplies and bias. The bias block is part of the testbench: the configurations that list it as
* a cell simulate their own copy, and the drawn core's configuration simulates this one.
.include $ROOT/analog/bias.spice
.include $ROOT/analog/rdeg.spice
Vdd vdd 0 {vdd}
Ib vdd ib 10u
Xb ib nb pb nc pc nt c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b vdd 0 bias
Vcm vcm 0 1.65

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

* both node pairs at rest on vcm through 1 kohm, which also holds their common mode
Rip ip vcm 1k
Rin in vcm 1k
Rqp qp vcm 1k
Rqn qn vcm 1k

* loop of the Q-to-I gc broken on its p side between the feedback drain and the source node
Xcore ip in qp qn c4b c3b c2b c1b c0b nt pb nc pc sp sn fp sn vdd 0 gc_core
Vz sp fp dc 0 ac 0
Iz 0 sp dc 0 ac 0

.control
set num_threads=1
let worst = 999

* code 0
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
reset
alter vz acmag=1
alter iz acmag=0
ac dec 10 1e5 3e9
let va1 = v(sp)
let vb1 = v(fp)
let i1 = -i(vz)
alter vz acmag=0
alter iz acmag=1
ac dec 10 1e5 3e9
let va2 = v(sp)
let i2 = -i(vz)

* loop gain from the two injections, driver and load solved as a two-port
let det = ac1.va1*i2 - ac1.i1*va2
let kd = (-ac1.vb1*i2 + ac1.i1*va2)/det
let zo = (-ac1.va1*va2 + va2*ac1.vb1)/det
let zl = ac1.va1/ac1.i1
let tl = kd*zl/(zl+zo)
let tmag = mag(tl)
let tph = 180 + cph(tl)*180/pi
let margin = -999
meas ac margin find tph when tmag=1 fall=1
meas ac crossover when tmag=1 fall=1
let fc_mhz = crossover/1e6
echo "code 0: margin $&margin deg at $&fc_mhz MHz"
if margin < worst
  let worst = margin
end

* code 16
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=1
reset
alter vz acmag=1
alter iz acmag=0
ac dec 10 1e5 3e9
let va1 = v(sp)
let vb1 = v(fp)
let i1 = -i(vz)
alter vz acmag=0
alter iz acmag=1
ac dec 10 1e5 3e9
let va2 = v(sp)
let i2 = -i(vz)

* loop gain from the two injections, driver and load solved as a two-port
let det = ac3.va1*i2 - ac3.i1*va2
let kd = (-ac3.vb1*i2 + ac3.i1*va2)/det
let zo = (-ac3.va1*va2 + va2*ac3.vb1)/det
let zl = ac3.va1/ac3.i1
let tl = kd*zl/(zl+zo)
let tmag = mag(tl)
let tph = 180 + cph(tl)*180/pi
let margin = -999
meas ac margin find tph when tmag=1 fall=1
meas ac crossover when tmag=1 fall=1
let fc_mhz = crossover/1e6
echo "code 16: margin $&margin deg at $&fc_mhz MHz"
if margin < worst
  let worst = margin
end

* code 31
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
reset
alter vz acmag=1
alter iz acmag=0
ac dec 10 1e5 3e9
let va1 = v(sp)
let vb1 = v(fp)
let i1 = -i(vz)
alter vz acmag=0
alter iz acmag=1
ac dec 10 1e5 3e9
let va2 = v(sp)
let i2 = -i(vz)

* loop gain from the two injections, driver and load solved as a two-port
let det = ac5.va1*i2 - ac5.i1*va2
let kd = (-ac5.vb1*i2 + ac5.i1*va2)/det
let zo = (-ac5.va1*va2 + va2*ac5.vb1)/det
let zl = ac5.va1/ac5.i1
let tl = kd*zl/(zl+zo)
let tmag = mag(tl)
let tph = 180 + cph(tl)*180/pi
let margin = -999
meas ac margin find tph when tmag=1 fall=1
meas ac crossover when tmag=1 fall=1
let fc_mhz = crossover/1e6
echo "code 31: margin $&margin deg at $&fc_mhz MHz"
if margin < worst
  let worst = margin
end

echo "phase_margin_deg = $&worst"
.endc
.end
