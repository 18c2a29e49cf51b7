transconductor mismatch
* code 16, differential step of +-50 mV about vcm, outputs held on vcm

* supplies, bias block and code 16
Vdd vdd 0 {vdd}
Ib vdd ib 10u
Vcm vcm 0 1.65
Xb ib nb pb nc pc nt vdd 0 0 0 0 0 vdd vdd vdd vdd vdd 0 bias
Vid vid 0 0

* g1, which gd copies
Eg1p g1_ip vcm vid 0 0.5
Eg1n g1_in vcm vid 0 -0.5
Vog1p g1_op vcm 0
Vog1n g1_on vcm 0
Xg1 g1_ip g1_in g1_op g1_on g1_rp g1_rn g1_rp g1_rn nt pb nc pc vdd 0 gm i1=1.5u isrc=17.7u if0=17u
XRg1 g1_rp g1_rn g1_ma g1_mb 0 vdd vdd vdd vdd 0 rdeg rn0=42.6k

* gc with its lead capacitor
Egcp gc_ip vcm vid 0 0.5
Egcn gc_in vcm vid 0 -0.5
Vogcp gc_op vcm 0
Vogcn gc_on vcm 0
Xgc gc_ip gc_in gc_op gc_on gc_rp gc_rn gc_rp gc_rn nt pb nc pc vdd 0 gm i1=1.5u isrc=15.8u if0=20u
XRgc gc_rp gc_rn gc_ma gc_mb 0 vdd vdd vdd vdd 0 rdeg rn0=30.0k
XCgc gc_ma gc_mb cap_cmim w=7u l=7u

* gm1, the largest feedforward cell
Egm1p gm1_ip vcm vid 0 0.5
Egm1n gm1_in vcm vid 0 -0.5
Vogm1p gm1_op vcm 0
Vogm1n gm1_on vcm 0
Xgm1 gm1_ip gm1_in gm1_op gm1_on gm1_rp gm1_rn gm1_rp gm1_rn nt pb nc pc vdd 0 gm i1=1.5u isrc=11.1u if0=10.1u fsink=1
XRgm1 gm1_rp gm1_rn gm1_ma gm1_mb 0 vdd vdd vdd vdd 0 rdeg rn0=44.0k

.control
set num_threads=1

* secant gm over the step, so offsets drop out
dc vid -0.05 0.05 0.1
foreach cell g1 gc gm1
  let io = (i(vo$cell{}p)-i(vo$cell{}n))/2
  let g = (io[1]-io[0])/0.1*1e6
  echo "$cell{}_gm_us = $&g"
end
.endc
.end
