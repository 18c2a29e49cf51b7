* transconductor
.subckt gm inp inn outp outn rp rn fp fn nsrc pbias ncas pcas vdd vss
+ i1=1.5u isrc=20u if0=18u fsink=1 w1=10u l1=0.5u lf=0.6u

* nsrc is ntrk for rppd cells and nbias for rhigh cells; both lines carry 2.5 uA per um at L=2u (ntrk at code 16)
.param wi1={max(0.5u,i1/1.25)} wis={max(0.5u,isrc/2.5)} wf={max(0.5u,if0*0.5)} wc={max(0.5u,if0*0.5)}
.param wq={max(0.3u,wf/4)} wsn={max(0.3u,if0/2.5)} wdq={wsn*wq/(wf*fsink)}

* input followers
XM1p yp inp rp vss sg13_hv_nmos w={w1} l={l1} ng=1 ad={w1*0.34u} as={w1*0.34u} pd={2*w1+0.68u} ps={2*w1+0.68u} $ wide and short, near weak inversion, so rp follows with low impedance
XM1n yn inn rn vss sg13_hv_nmos w={w1} l={l1} ng=1 ad={w1*0.34u} as={w1*0.34u} pd={2*w1+0.68u} ps={2*w1+0.68u} $ as XM1p

* follower current
XMI1p yp pbias vdd vdd sg13_hv_pmos w={wi1} l=2u ng=1 ad={wi1*0.34u} as={wi1*0.34u} pd={2*wi1+0.68u} ps={2*wi1+0.68u} $ i1 from pbias, 1.25 uA per um
XMI1n yn pbias vdd vdd sg13_hv_pmos w={wi1} l=2u ng=1 ad={wi1*0.34u} as={wi1*0.34u} pd={2*wi1+0.68u} ps={2*wi1+0.68u} $ as XMI1p

* feedback devices carry if0 plus the resistor current
XMFp gp yp vdd vdd sg13_hv_pmos w={wf} l={lf} ng=1 ad={wf*0.34u} as={wf*0.34u} pd={2*wf+0.68u} ps={2*wf+0.68u} $ 0.5 um per uA of if0, about 0.25 V overdrive
XMFn gn yn vdd vdd sg13_hv_pmos w={wf} l={lf} ng=1 ad={wf*0.34u} as={wf*0.34u} pd={2*wf+0.68u} ps={2*wf+0.68u} $ as XMFp

* Cascode the feedback drains like the output copies, so the copy ratio does not move with the
* signal. fp and fn are tied to rp and rn except where a testbench breaks the loop.
XMFCp fp pcas gp vdd sg13_hv_pmos w={wc} l=0.5u ng=1 ad={wc*0.34u} as={wc*0.34u} pd={2*wc+0.68u} ps={2*wc+0.68u} $ as the feedback device
XMFCn fn pcas gn vdd sg13_hv_pmos w={wc} l=0.5u ng=1 ad={wc*0.34u} as={wc*0.34u} pd={2*wc+0.68u} ps={2*wc+0.68u} $ as XMFCp

* source sinks
XMSp rp nsrc vss vss sg13_hv_nmos w={wis} l=2u ng=1 ad={wis*0.34u} as={wis*0.34u} pd={2*wis+0.68u} ps={2*wis+0.68u} $ isrc = i1 + if0 from the line
XMSn rn nsrc vss vss sg13_hv_nmos w={wis} l=2u ng=1 ad={wis*0.34u} as={wis*0.34u} pd={2*wis+0.68u} ps={2*wis+0.68u} $ as XMSp

* output copies at twice the feedback current
XMOp cp yp vdd vdd sg13_hv_pmos w={2*wf} l={lf} ng=2 ad={wf*0.34u} as={wf*0.68u} pd={wf+1.36u} ps={2*wf+2.04u} $ two fingers of the feedback device
XMOn cn yn vdd vdd sg13_hv_pmos w={2*wf} l={lf} ng=2 ad={wf*0.34u} as={wf*0.68u} pd={wf+1.36u} ps={2*wf+2.04u} $ as XMOp

* output cascodes
XMPCp outp pcas cp vdd sg13_hv_pmos w={2*wc} l=0.5u ng=2 ad={wc*0.34u} as={wc*0.68u} pd={wc+1.36u} ps={2*wc+2.04u} $ output conductance under 0.05 uS
XMPCn outn pcas cn vdd sg13_hv_pmos w={2*wc} l=0.5u ng=2 ad={wc*0.34u} as={wc*0.68u} pd={wc+1.36u} ps={2*wc+2.04u} $ as XMPCp
XMNCp outp ncas sp vss sg13_hv_nmos w={wc} l=0.5u ng=1 ad={wc*0.34u} as={wc*0.34u} pd={2*wc+0.68u} ps={2*wc+0.68u} $ as XMPCp
XMNCn outn ncas sn vss sg13_hv_nmos w={wc} l=0.5u ng=1 ad={wc*0.34u} as={wc*0.34u} pd={2*wc+0.68u} ps={2*wc+0.68u} $ as XMPCp

* Copy both feedback currents into the output sinks, so the sinks follow the sources when a cell
* clips and the cell passes no common-mode current. The copy must be fast: the trim switches put
* about 1 pF of common-mode capacitance on the array, which the feedback devices charge whenever
* the input common mode moves, and a slow sink copy lets that charge through to the output, where
* the gc, g1b, gb1 and g2 cells close a common-mode loop around the filter.
XMQp cq yp vdd vdd sg13_hv_pmos w={wq} l={lf} ng=1 ad={wq*0.34u} as={wq*0.34u} pd={2*wq+0.68u} ps={2*wq+0.68u} $ quarter of the feedback device
XMQn cq yn vdd vdd sg13_hv_pmos w={wq} l={lf} ng=1 ad={wq*0.34u} as={wq*0.34u} pd={2*wq+0.68u} ps={2*wq+0.68u} $ as XMQp
XMQC dq pcas cq vdd sg13_hv_pmos w={2*wc*wq/wf} l=0.5u ng=1 ad={wc*wq/wf*0.68u} as={wc*wq/wf*0.68u} pd={4*wc*wq/wf+0.68u} ps={4*wc*wq/wf+0.68u} $ matches the cascode drain voltage of the copies
XMDQ dq dq vss vss sg13_hv_nmos w={wdq} l=1u ng=1 ad={wdq*0.34u} as={wdq*0.34u} pd={2*wdq+0.68u} ps={2*wdq+0.68u} $ scaled with the sinks
XMSNp sp dq vss vss sg13_hv_nmos w={wsn} l=1u ng=1 ad={wsn*0.34u} as={wsn*0.34u} pd={2*wsn+0.68u} ps={2*wsn+0.68u} $ twice if0; L=1u puts the dq pole four times higher than L=2u, the diode ratio sets fsink
XMSNn sn dq vss vss sg13_hv_nmos w={wsn} l=1u ng=1 ad={wsn*0.34u} as={wsn*0.34u} pd={2*wsn+0.68u} ps={2*wsn+0.68u} $ as XMSNp

* wire loads
Xwyp yp vss cparasitic c=2f
Xwyn yn vss cparasitic c=2f
Xwcp cp vss cparasitic c=2f
Xwcn cn vss cparasitic c=2f
.ends
