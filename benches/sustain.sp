regulated sustaining cell on a resonant node pair
* Two cells sustain a complex resonator at 4.092 MHz, 2 pF across each node pair, as stage 1
* is in calibration. The loss across each pair is stepped from 1 to 6.7 uS.
.param gloss=6.7u enac=1

* supplies, references and bias block at code 16
Vdd vdd 0 {vdd}
Vcells vcells 0 {vdd}
Ib vdd ib 10u
Vcm vcm 0 1.65
Vrefp vrefp 0 2.1
Vrefn vrefn 0 1.2
Xb ib nb pb nc pc nt c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b vdd 0 bias
Rc4 vdd c4 1k
Rc3 c3 0 1k
Rc2 c2 0 1k
Rc1 c1 0 1k
Rc0 c0 0 1k
Rc4b c4b 0 1k
Rc3b vdd c3b 1k
Rc2b vdd c2b 1k
Rc1b vdd c1b 1k
Rc0b vdd c0b 1k

* resonator: 4 pF a node, a gyrator of 2 pi 4.092 MHz x 2 pF, loss across each pair
.param gy={2*3.14159265*4.092e6*2e-12}
Cip ip 0 4p
Cin in 0 4p
Cqp qp 0 4p
Cqn qn 0 4p
Gip 0 ip value={gy*(v(qp)-v(qn))}
Gin 0 in value={-gy*(v(qp)-v(qn))}
Gqp 0 qp value={-gy*(v(ip)-v(in))}
Gqn 0 qn value={gy*(v(ip)-v(in))}
Rli ip in {1/gloss}
Rlq qp qn {1/gloss}

* common mode of each pair held at vcm, as the filter's CM loop does
Bcip 0 ip I=1m*(1.65-(v(ip)+v(in))/2)
Bcin 0 in I=1m*(1.65-(v(ip)+v(in))/2)
Bcqp 0 qp I=1m*(1.65-(v(qp)+v(qn))/2)
Bcqn 0 qn I=1m*(1.65-(v(qp)+v(qn))/2)

* cells enabled at 0.5 us, with a 0.1 V kick on the I pair
Ven en 0 pwl(0 0 0.5u 0 0.51u {vdd})
Venb enb 0 pwl(0 {vdd} 0.5u {vdd} 0.51u 0)
Iki 0 ip pwl(0 0 0.5u 0 0.501u 2u 0.6u 2u 0.601u 0)
Ikn in 0 pwl(0 0 0.5u 0 0.501u 2u 0.6u 2u 0.601u 0)
Xsi ip in en enb vcm vrefp vrefn nb pb vcells 0 sustain_reg
Xsq qp qn en enb vcm vrefp vrefn nb pb vcells 0 sustain_reg

* one more cell on a differential source, for its admittance in either mode
Vacen acen 0 {vdd*enac}
Vacenb acenb 0 {vdd*(1-enac)}
Vap ap 0 dc 1.65 ac 0.5
Van an 0 dc 1.65 ac -0.5
Vacs acs 0 {vdd}
Xac ap an acen acenb vcm vrefp vrefn nb pb acs 0 sustain_reg

.control
set num_threads=1
let w = 2*pi*4.092e6

* admittance across the pair, disabled then enabled
alterparam enac=0
reset
op
let ioff = -i(vacs)*1e6
ac lin 1 4.092meg 4.092meg
let coff = imag(i(van)-i(vap))/2/w*1e15
alterparam enac=1
reset
ac lin 1 4.092meg 4.092meg
let con = imag(i(van)-i(vap))/2/w*1e15
let gon = real(i(van)-i(vap))/2*1e6

* settled amplitude of the orbit, the RMS radius over the last 2 us, at each loss
alterparam gloss=1u
reset
tran 2n 20u
let r2 = (v(ip)-v(in))^2 + (v(qp)-v(qn))^2
meas tran ms avg r2 from=18u to=20u
meas tran rlo min r2 from=18u to=20u
meas tran rhi max r2 from=18u to=20u
let amp = sqrt(ms)
let spread = sqrt(rhi) - sqrt(rlo)
set amp1 = "$&amp"
set spread1 = "$&spread"

alterparam gloss=2.5u
reset
tran 2n 20u
let r2 = (v(ip)-v(in))^2 + (v(qp)-v(qn))^2
meas tran ms avg r2 from=18u to=20u
meas tran rlo min r2 from=18u to=20u
meas tran rhi max r2 from=18u to=20u
let amp = sqrt(ms)
let spread = sqrt(rhi) - sqrt(rlo)
set amp2 = "$&amp"
set spread2 = "$&spread"

alterparam gloss=4u
reset
tran 2n 20u
let r2 = (v(ip)-v(in))^2 + (v(qp)-v(qn))^2
meas tran ms avg r2 from=18u to=20u
meas tran rlo min r2 from=18u to=20u
meas tran rhi max r2 from=18u to=20u
let amp = sqrt(ms)
let spread = sqrt(rhi) - sqrt(rlo)
set amp3 = "$&amp"
set spread3 = "$&spread"

alterparam gloss=6.7u
reset
tran 2n 20u
let r2 = (v(ip)-v(in))^2 + (v(qp)-v(qn))^2
meas tran ms avg r2 from=18u to=20u
meas tran rlo min r2 from=18u to=20u
meas tran rhi max r2 from=18u to=20u
let amp = sqrt(ms)
let spread = sqrt(rhi) - sqrt(rlo)
set amp4 = "$&amp"
set spread4 = "$&spread"

* report
let av = vector(4)
let av[0] = $amp1
let av[1] = $amp2
let av[2] = $amp3
let av[3] = $amp4
let sv = vector(4)
let sv[0] = $spread1
let sv[1] = $spread2
let sv[2] = $spread3
let sv[3] = $spread4
let amin = vecmin(av)
let amax = vecmax(av)
let smax = vecmax(sv)
let step = abs(ac2.con - ac1.coff)
let cdis = ac1.coff
let cen = ac2.con
let gneg = -ac2.gon
let idis = op1.ioff
echo "amplitude at 1, 2.5, 4 and 6.7 uS of loss: $amp1 $amp2 $amp3 $amp4 V"
echo "amp_min_v = $&amin"
echo "amp_max_v = $&amax"
echo "amp_spread_v = $&smax"
echo "g_neg_us = $&gneg"
echo "c_enabled_ff = $&cen"
echo "c_disabled_ff = $&cdis"
echo "cap_step_ff = $&step"
echo "off_current_ua = $&idis"
.endc
.end
