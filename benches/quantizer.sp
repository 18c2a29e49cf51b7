quantizer paths with their dacs, shifters and logic capture
.include $ROOT/analog/quantizer.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4

* supplies, split to read each part's current
Vq vddq 0 {vdd}
Vd vddac 0 {vdd}
Vl vddls 0 {vdd}
Vdd vdd 0 {vdd}
Vlg vddd 0 {vddd}

* bias block at code 16
Iib vdd ibias 10u
Xbias ibias nbias pbias ncas pcas ntrk vdd 0 0 0 0 0 vdd vdd vdd vdd vdd 0 bias

* references through their source impedance
Vrp vrp 0 2.1
Rrp vrp vrefp 100
Vrn vrn 0 1.2
Rrn vrn vrefn 100
Vcm vcms 0 1.65
Rcm vcms vcm 100

* clock, 1.2 V with 100 ps edges, first rising edge at 2 ns
Vck cks 0 pulse(0 {vddd} 2n 100p 100p 3.9n 8n)
Rck cks ck 100
Xlsck ck clk clkb vddd vddls 0 lsup
Xwck clk 0 cparasitic C=40f
Xwckb clkb 0 cparasitic C=20f

* hold asserted for the operating point, released just after the first clock edge
Vhold holds 0 pwl(0 {vddd} 2.3n {vddd} 2.4n 0)
Rhold holds hold 1k
Xlshold hold holdh holdhb vddd vddls 0 lsup

* loop mode, then zero mode, then kick
Vcal cals 0 pwl(0 0 96n 0 96.1n {vddd})
Rcal cals cal 1k
Vkick kicks 0 pwl(0 0 109n 0 109.1n {vddd})
Rkick kicks kick 1k
Xlscal cal calh calhb vddd vddls 0 lsup
Xlskick kick kickh kickhb vddd vddls 0 lsup

* input Y, new value 1 ns after each edge, once the comparator has decided
* The first small |Y| after a large one keeps its sign, so the input's settling tail cannot flip it.
.param a=50m b=0.25m
Vyp ypx 0 dc 1.65 ac 0.5 pwl(0 '1.65+a' 2.95n '1.65+a' 3.05n '1.65-a' 10.95n '1.65-a' 11.05n '1.65+a'
+ 18.95n '1.65+a' 19.05n '1.65-a' 26.95n '1.65-a' 27.05n '1.65-b' 34.95n '1.65-b' 35.05n '1.65+b'
+ 42.95n '1.65+b' 43.05n '1.65-b' 50.95n '1.65-b' 51.05n '1.65+b' 58.95n '1.65+b' 59.05n '1.65+a'
+ 66.95n '1.65+a' 67.05n '1.65-a' 74.95n '1.65-a' 75.05n '1.65-b' 82.95n '1.65-b' 83.05n '1.65+b'
+ 90.95n '1.65+b' 91.05n '1.65+a' 98.95n '1.65+a' 99.05n '1.65-a' 106.95n '1.65-a' 107.05n '1.65-a'
+ 114.95n '1.65-a' 115.05n '1.65-a')
Vyn ynx 0 dc 1.65 ac 0.5 180 pwl(0 '1.65-a' 2.95n '1.65-a' 3.05n '1.65+a' 10.95n '1.65+a' 11.05n '1.65-a'
+ 18.95n '1.65-a' 19.05n '1.65+a' 26.95n '1.65+a' 27.05n '1.65+b' 34.95n '1.65+b' 35.05n '1.65-b'
+ 42.95n '1.65-b' 43.05n '1.65+b' 50.95n '1.65+b' 51.05n '1.65-b' 58.95n '1.65-b' 59.05n '1.65-a'
+ 66.95n '1.65-a' 67.05n '1.65+a' 74.95n '1.65+a' 75.05n '1.65+b' 82.95n '1.65+b' 83.05n '1.65-b'
+ 90.95n '1.65-b' 91.05n '1.65-a' 98.95n '1.65-a' 99.05n '1.65+a' 106.95n '1.65+a' 107.05n '1.65+a'
+ 114.95n '1.65+a' 115.05n '1.65+a')

* Rsum source and filter parasitics
Ryp ypx yp 5k
Ryn ynx yn 5k
Xwyp yp 0 cparasitic C=100f
Xwyn yn 0 cparasitic C=100f

* path under test and its dac, into the gd gates and wire
Xq yp yn clk clkb holdh holdhb q qb nbias pbias vddq 0 quantizer
Xdac q qb calh calhb kickh kickhb vrefp vrefn vcm outp outn vddac 0 dac
Xwop outp 0 cparasitic C=70f
Xwon outn 0 cparasitic C=70f

* second path, deciding the opposite sign
Ry2p ynx y2p 5k
Ry2n ypx y2n 5k
Xwy2p y2p 0 cparasitic C=100f
Xwy2n y2n 0 cparasitic C=100f
Xq2 y2p y2n clk clkb holdh holdhb q2 qb2 nbias pbias vddq 0 quantizer
Xdac2 q2 qb2 calh calhb vss vddac vrefp vrefn vcm outp2 outn2 vddac 0 dac
Vss vss 0 0
Xwop2 outp2 0 cparasitic C=70f
Xwon2 outn2 0 cparasitic C=70f

* bit to the logic
Xlsq q qd vddd vddls 0 lsdn
Xff dout doutb ck qd vddd vddd 0 sg13g2_dfrbp_1

.control
set num_threads=1

* preamp gain and bandwidth from its own input pins
ac dec 20 1e6 1e10
let apre = mag((v(xq.ap)-v(xq.an))/(v(yp)-v(yn)))
meas ac preamp_gain find apre at=1e6
let athr = preamp_gain/sqrt(2)
meas ac preamp_bw when apre=athr fall=1
let preamp_bw_mhz = preamp_bw/1e6
let ypole = mag(v(yp)-v(yn))
meas ac ypole_f when ypole=0.70711 fall=1
let input_pole_mhz = ypole_f/1e6
echo "preamp_gain = $&preamp_gain"
echo "preamp_bw_mhz = $&preamp_bw_mhz"
echo "input_pole_mhz = $&input_pole_mhz"

tran 10p 124n
let dd = v(outp)-v(outn)

* held start: latch reset before the first edge, then the first decision
meas tran vheld find dd at=1.9n
let held_dac_v = vheld
let start_bits_correct = 0
if vheld < -0.8
  let start_bits_correct = start_bits_correct + 1
end
meas tran vfirst find dd at=7n
if vfirst > 0.8
  let start_bits_correct = start_bits_correct + 1
end
echo "held_dac_v = $&held_dac_v"
echo "start_bits_correct = $&start_bits_correct"

* delay and decision of each loop-mode edge
compose ysign values 1 (-1) 1 (-1) (-1) 1 (-1) 1 1 (-1) (-1) 1
compose toggles values 0 1 1 1 0 1 1 1 0 1 0 1
let tdel = vector(12)*0
let tdel33 = vector(12)*0
let right = 0
let bits_right = 0
let k = 1
while k < 12
  let tfrom = k*8n + 1n
  meas tran tc when v(ck)=0.6 rise=1 from=$&tfrom
  if toggles[k] > 0.5
    meas tran to when dd=0 cross=1 from=$&tc
    meas tran t33 when v(clk)=1.65 rise=1 from=$&tc
    let tdel[k] = to - tc
    let tdel33[k] = to - t33
  end
  let tchk = tc + 5n
  meas tran dv find dd at=$&tchk
  if dv*ysign[k] > 0.8
    let right = right + 1
  end
  let tff = tc + 9n
  meas tran vff find v(dout) at=$&tff
  if (vff - 0.54)*ysign[k] > 0
    let bits_right = bits_right + 1
  end
  let k = k + 1
end

* group by output direction and by |Y|
let large_rise = tdel[2]
let large_fall = max(max(tdel[1], tdel[3]), tdel[9])
let large_rise_min = tdel[2]
let large_fall_min = min(min(tdel[1], tdel[3]), tdel[9])
let small_rise = max(max(tdel[5], tdel[7]), tdel[11])
let small_fall = tdel[6]
let dac_delay_large_ns = max(large_rise, large_fall)*1e9
let dac_delay_small_ns = max(small_rise, small_fall)*1e9
let small_rise_min = min(min(tdel[5], tdel[7]), tdel[11])
let small_fall_min = tdel[6]
let shift_rise = max(abs(small_rise - large_rise_min), abs(small_rise_min - large_rise))
let shift_fall = max(abs(small_fall - large_fall_min), abs(small_fall_min - large_fall))
let dac_delay_shift_ps = max(shift_rise, shift_fall)*1e12
echo "dac_delay_large_ns = $&dac_delay_large_ns"
echo "dac_delay_small_ns = $&dac_delay_small_ns"
echo "dac_delay_shift_ps = $&dac_delay_shift_ps"

* same delay from the shifted clock at the comparator, which sets the sampling instant
let clk_to_dac_ns = vecmax(tdel33)*1e9
echo "clk_to_dac_ns = $&clk_to_dac_ns"

* latch enable against the comparator decision, on the 0.25 mV edges
* A negative margin means the dac edge follows the decision time.
compose slow values 4 5 6 7 10 11
let enable_margin_ps = 1
let k = 0
while k < 6
  let tfrom = slow[k]*8n + 1n
  meas tran tc when v(ck)=0.6 rise=1 from=$&tfrom
  meas tran tcp when v(xq.cp)=1.65 rise=1 from=$&tc
  meas tran tcn when v(xq.cn)=1.65 rise=1 from=$&tc
  meas tran ten when v(xq.xlat.en)=1.65 rise=1 from=$&tc
  let margin = (ten - min(tcp, tcn))*1e12
  if k = 0
    let enable_margin_ps = margin
  end
  if margin < enable_margin_ps
    let enable_margin_ps = margin
  end
  let k = k + 1
end
echo "enable_margin_ps = $&enable_margin_ps"

* dac 10-90% on one rising and one falling step
meas tran trise trig dd val=-0.72 rise=1 td=17n targ dd val=0.72 rise=1 td=17n
meas tran tfall trig dd val=0.72 fall=1 td=25n targ dd val=-0.72 fall=1 td=25n
let dac_edge_ps = max(trise, tfall)*1e12
echo "dac_edge_ps = $&dac_edge_ps"

* break before make: time that both switches of one output conduct, summed over every edge
* A switch counts as on once its gate is 0.3 V past its source, below the hv threshold.
let pon = (v(vrefp) - v(xdac.pp)) gt 0.3
let non = (v(xdac.pn) - v(vrefn)) gt 0.3
let bothp = pon * non
let pon2 = (v(vrefp) - v(xdac.np)) gt 0.3
let non2 = (v(xdac.nn) - v(vrefn)) gt 0.3
let bothn = pon2 * non2
meas tran ovp integ bothp from=1n to=124n
meas tran ovn integ bothn from=1n to=124n
let dac_overlap_ps = (ovp + ovn)*1e12
echo "dac_overlap_ps = $&dac_overlap_ps"

* zero mode, then kick mode against a negative Y, each counted as a decision
meas tran vzero find dd at=105n
meas tran vkick find dd at=121n
let dac_zero_mv = abs(vzero)*1e3
let dac_kick_v = vkick
if dac_zero_mv < 10
  let right = right + 1
end
if dac_kick_v > 0.8
  let right = right + 1
end
echo "decisions_correct = $&right"
echo "logic_bits_correct = $&bits_right"
echo "dac_zero_mv = $&dac_zero_mv"
echo "dac_kick_v = $&dac_kick_v"

* supply currents over ten loop-mode clocks, both paths
meas tran iq avg i(vq) from=9n to=89n
meas tran idac avg i(vd) from=9n to=89n
meas tran ils avg i(vl) from=9n to=89n
meas tran ilg avg i(vlg) from=9n to=89n
let quantizer_ua = -iq*1e6
let dac_ua = -idac*1e6
let shifters_ua = -ils*1e6
let chain_ua = quantizer_ua + dac_ua + shifters_ua
let vddd_ua = -ilg*1e6
echo "quantizer_ua = $&quantizer_ua"
echo "dac_ua = $&dac_ua"
echo "shifters_ua = $&shifters_ua"
echo "chain_ua = $&chain_ua"
echo "vddd_ua = $&vddd_ua"
.endc
.end
