level shifters up and down with their real loads
.include $ROOT/analog/quantizer.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4

* supplies
Vdd vdd 0 {vdd}
Vl vddls 0 {vdd}
Vlg vddd 0 {vddd}

* bias block at code 16 for the quantizer loads
Iib vdd ibias 10u
Xbias ibias nbias pbias ncas pcas ntrk vdd 0 0 0 0 0 vdd vdd vdd vdd vdd 0 bias

* 1.2 V clock with 100 ps edges through its source impedance
Vck cks 0 pulse(0 {vddd} 2n 100p 100p 3.9n 8n)
Rck cks ck 100

* shift up into the clock pins of both quantizer paths, hold released after the first edge
Xup ck clk clkb vddd vddls 0 lsup
Xwck clk 0 cparasitic C=40f
Xwckb clkb 0 cparasitic C=20f
Vhold holds 0 pwl(0 {vddd} 2.3n {vddd} 2.4n 0)
Rhold holds hold 1k
Xuph hold holdh holdhb vddd vddls 0 lsup
Vy y 0 1.65
Ryp y yp 5k
Ryn y yn 5k
Xq1 yp yn clk clkb holdh holdhb q1 qb1 nbias pbias vdd 0 quantizer
Xq2 yp yn clk clkb holdh holdhb q2 qb2 nbias pbias vdd 0 quantizer

* 3.3 V bit from a latch-sized inverter, shifted down into a flip-flop
Vb bs 0 pulse({vdd} 0 5n 100p 100p 7.9n 16n)
Rb bs b 100
Xnb bit b 0 0 sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
Xpb bit b vdd vdd sg13_hv_pmos w=6u l=0.4u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
Xwb bit 0 cparasitic C=10f
Xdn bit bitd vddd vddls 0 lsdn
Xwd bitd 0 cparasitic C=10f
Xff dout doutb ck bitd vddd vddd 0 sg13g2_dfrbp_1

.control
set num_threads=1
tran 10p 40n

* up: delay of both clock edges and the settled levels
meas tran up_rise trig v(ck) val=0.6 rise=2 targ v(clk) val=1.65 rise=2
meas tran up_fall trig v(ck) val=0.6 fall=2 targ v(clk) val=1.65 fall=2
meas tran up_hi find v(clk) at=13.5n
meas tran up_lo find v(clk) at=17.5n
meas tran vdd_now find v(vdd) at=13.5n
meas tran vddd_now find v(vddd) at=13.5n
meas tran upb_rise trig v(ck) val=0.6 fall=2 targ v(clkb) val=1.65 rise=2
meas tran upb_fall trig v(ck) val=0.6 rise=2 targ v(clkb) val=1.65 fall=2
meas tran upb_hi find v(clkb) at=17.5n
meas tran upb_lo find v(clkb) at=13.5n
let lsup_rise_ps = up_rise*1e12
let lsupb_rise_ps = upb_rise*1e12
let lsupb_fall_ps = upb_fall*1e12
let lsupb_high_v = upb_hi
let lsupb_low_v = upb_lo
let lsup_fall_ps = up_fall*1e12
let lsup_high_v = up_hi
let lsup_low_v = up_lo

* down: delay of both edges, levels and the captured bit
meas tran dn_rise trig v(bit) val=1.65 rise=1 targ v(bitd) val=0.54 rise=1
meas tran dn_fall trig v(bit) val=1.65 fall=1 targ v(bitd) val=0.54 fall=1
meas tran dn_hi find v(bitd) at=12.5n
meas tran dn_lo find v(bitd) at=20.5n
let lsdn_rise_ps = dn_rise*1e12
let lsdn_fall_ps = dn_fall*1e12
let lsdn_high_v = dn_hi
let lsdn_low_v = dn_lo

* flip-flop samples at 10, 18, 26 and 34 ns
meas tran f1 find v(dout) at=12n
meas tran f2 find v(dout) at=20n
meas tran f3 find v(dout) at=28n
meas tran f4 find v(dout) at=36n
let capture_correct = 0
if f1 > 0.7*vddd_now
  let capture_correct = capture_correct + 1
end
if f2 < 0.3*vddd_now
  let capture_correct = capture_correct + 1
end
if f3 > 0.7*vddd_now
  let capture_correct = capture_correct + 1
end
if f4 < 0.3*vddd_now
  let capture_correct = capture_correct + 1
end

* shifter current at 125 MHz, both supplies
meas tran ils avg i(vl) from=10n to=34n
meas tran ilg avg i(vlg) from=10n to=34n
let shifters_vdd_ua = -ils*1e6
let shifters_vddd_ua = -ilg*1e6

echo "lsup_rise_ps = $&lsup_rise_ps"
echo "lsup_fall_ps = $&lsup_fall_ps"
echo "lsup_high_v = $&lsup_high_v"
echo "lsup_low_v = $&lsup_low_v"
echo "lsupb_rise_ps = $&lsupb_rise_ps"
echo "lsupb_fall_ps = $&lsupb_fall_ps"
echo "lsupb_high_v = $&lsupb_high_v"
echo "lsupb_low_v = $&lsupb_low_v"
echo "lsdn_rise_ps = $&lsdn_rise_ps"
echo "lsdn_fall_ps = $&lsdn_fall_ps"
echo "lsdn_high_v = $&lsdn_high_v"
echo "lsdn_low_v = $&lsdn_low_v"
echo "capture_correct = $&capture_correct"
echo "shifters_vdd_ua = $&shifters_vdd_ua"
echo "shifters_vddd_ua = $&shifters_vddd_ua"
.endc
.end
