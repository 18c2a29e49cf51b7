integrator node capacitance by mode and stage
* node-pair admittance at 4.1 MHz with the other path's node pair held, so the gc loop does not return

* supplies and bias
Vdd vdd 0 {vdd}
Ib vdd ib 10u
Xb ib nb pb nc pc nt c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b vdd 0 bias
Vcm vcm0 0 1.65
Rcm vcm0 vcm 50
.param calmode=0
Vcal cal0 0 {vdd*calmode}
Rcal cal0 cal 1k
Vcalb calb0 0 {vdd*(1-calmode)}
Rcalb calb0 calb 1k
Rhold hold 0 1k
Rholdb vdd holdb 1k

* code 16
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

* inputs and DAC outputs at rest on vcm, quantizer input load
Ri1 inip vcm 1k
Ri2 inin vcm 1k
Ri3 inqp vcm 1k
Ri4 inqn vcm 1k
Rd1 dip vcm 1k
Rd2 din vcm 1k
Rd3 dqp vcm 1k
Rd4 dqn vcm 1k
Cy1 yip 0 50f
Cy2 yin 0 50f
Cy3 yqp 0 50f
Cy4 yqn 0 50f

.include $ROOT/analog/filter.spice
Xfilt inip inin inqp inqn dip din dqp dqn yip yin yqp yqn vcm c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b
+ cal calb hold holdb nb pb nc pc nt vdd 0 filter

* differential drives across the I node pairs, holds across the Q node pairs; none of them touches the common mode
V1i xfilt.s1ip xfilt.s1in dc 0 ac 0
V1q xfilt.s1qp xfilt.s1qn dc 0 ac 0
V2i xfilt.s2ip xfilt.s2in dc 0 ac 0
V2q xfilt.s2qp xfilt.s2qn dc 0 ac 0

* At -40 C the pivots of nodes held only by leakage fall below the default pivtol (1e-13), and
* factoring then dominates: each of the four operating points took 165 CPU-s at ss_cold, 134 of
* them in factoring. With pivtol 1e-18 the same 1515 iterations take 15 CPU-s, and every figure
* is unchanged to the last printed digit.
.option pivtol=1e-18

.control
set num_threads=1
let w = 2*pi*4.1e6

* conversion mode, stage 1 then stage 2
alterparam calmode=0
reset
alter v1i acmag=1
alter v2i acmag=0
ac lin 1 4.1meg 4.1meg
let c1conv = -imag(i(v1i))/w*1e15
let g1conv = -real(i(v1i))*1e6
alter v1i acmag=0
alter v2i acmag=1
ac lin 1 4.1meg 4.1meg
let c2conv = -imag(i(v2i))/w*1e15
let g2conv = -real(i(v2i))*1e6

* calibration mode
alterparam calmode=1
reset
alter v1i acmag=1
alter v2i acmag=0
ac lin 1 4.1meg 4.1meg
let c1cal = -imag(i(v1i))/w*1e15
let g1cal = -real(i(v1i))*1e6
alter v1i acmag=0
alter v2i acmag=1
ac lin 1 4.1meg 4.1meg
let c2cal = -imag(i(v2i))/w*1e15

* report, each pair's capacitance is the differential one (about 2000 fF)
let a = ac1.c1conv
let b = ac2.c2conv
let c = ac3.c1cal
let d = ac4.c2cal
let gc1 = ac1.g1conv
let gk1 = ac3.g1cal
let mode1 = abs(c - a)
let stages = abs(b - a)
echo "stage1_conversion_ff = $&a"
echo "stage2_conversion_ff = $&b"
echo "stage1_calibration_ff = $&c"
echo "stage2_calibration_ff = $&d"
echo "stage1_mode_difference_ff = $&mode1"
echo "stage_difference_ff = $&stages"
echo "stage1 net conductance: conversion $&gc1 uS, calibration $&gk1 uS"
.endc
.end
