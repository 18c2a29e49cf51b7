quantizer offset at Y from a slow ramp
.include $ROOT/analog/quantizer.spice
.option method=gear reltol=1e-4

* supplies
Vdd vdd 0 {vdd}
Vlg vddd 0 {vddd}

* bias block at code 16
Iib vdd ibias 10u
Xbias ibias nbias pbias ncas pcas ntrk vdd 0 0 0 0 0 vdd vdd vdd vdd vdd 0 bias

* clock through the up shifter
Vck cks 0 pulse(0 {vddd} 2n 100p 100p 3.9n 8n)
Rck cks ck 100
Xup ck clk clkb vddd vdd 0 lsup
Xwck clk 0 cparasitic C=40f

* hold asserted for the operating point, released after the first clock edge
Vhold holds 0 pwl(0 {vddd} 2.3n {vddd} 2.4n 0)
Rhold holds hold 1k
Xuph hold holdh holdhb vddd vdd 0 lsup

* Y ramps over +-16 mV, 0.5 mV a clock, about a centre set from the preamplifier's own offset
* The dc sweep sees the ramp's start value, 0 V differential.
Vctr ctr 0 0
Vyp ypx ctrp pwl(0 1.65 1n 1.65 1.1n 1.642 10n 1.642 522n 1.658)
Vyn ynx ctrn pwl(0 1.65 1n 1.65 1.1n 1.658 10n 1.658 522n 1.642)
Ectrp ctrp 0 ctr 0 0.5
Ectrn ctrn 0 ctr 0 -0.5
Ryp ypx yp 5k
Ryn ynx yn 5k
Xwyp yp 0 cparasitic C=100f
Xwyn yn 0 cparasitic C=100f

* path under test with its dac-sized load
Xq yp yn clk clkb holdh holdhb q qb nbias pbias vdd 0 quantizer
Xwq q 0 cparasitic C=30f
Xwqb qb 0 cparasitic C=30f

.control
set num_threads=1

* preamplifier offset from a dc sweep with the comparator in reset
dc Vctr -40m 40m 0.1m
let apd = v(xq.ap)-v(xq.an)
meas dc ypre when apd=0 cross=1
let preamp_offset_mv = ypre*1e3
echo "preamp_offset_mv = $&preamp_offset_mv"
set centre_mv = "$&preamp_offset_mv"

* centre the ramp there, then find the first decision of q = 1
* The step limit of 0.5 ns leaves the edges to the truncation-error control and halves the run time
* with the same trip points.
alter Vctr dc = $&ypre
tran 20p 526n 0 0.5n
let yd = v(yp)-v(yn)
meas tran tq when v(q)=1.65 rise=1 from=4n
let tfrom = tq - 8.5n
meas tran tedge when v(ck)=0.6 rise=1 from=$&tfrom
meas tran ytrip find yd at=tedge
let offset_mv = ytrip*1e3
let offset_abs_mv = abs(offset_mv)
let ramp_margin_mv = 16 - abs(offset_mv - $centre_mv)
echo "offset_mv = $&offset_mv"
echo "offset_abs_mv = $&offset_abs_mv"
echo "ramp_margin_mv = $&ramp_margin_mv"
.endc
.end
