* transconductor
.subckt gm inp inn outp outn rp rn fp fn nsrc pbias ncas pcas vdd vss
+ i1=1.5u isrc=20u if0=18u fsink=0.95 nq=4 w1=10u l1=0.5u lf=0.6u wx=0.3u

* nsrc is ntrk for rppd cells and nbias for rhigh cells; nbias carries 2.5 uA per um at L=2u, ntrk about 2.9 at code 16 at tt
.param wi1={max(0.5u,i1/1.25)} wis={max(0.5u,isrc/2.5)} wc={max(0.5u,if0*0.5)}

* Mirror ratios are set by finger counts of one finger width, because a narrow device carries
* 5 to 10% more current per um than a wide one (a 2.1 um copy of an 8.5 um device gave 3.79
* instead of 4). The common-mode copy is one finger of the feedback device, nq fingers.
.param wq={max(0.3u,if0*0.5/nq)} wf={nq*wq} wu={max(0.3u,if0/(2.5*nq))} wsn={nq*wu} wdq={wu/fsink}
.param wdc={max(0.3u,wc/(nq*fsink))}

* input followers
XM1p yp inp rp vss sg13_hv_nmos w={w1} l={l1} ng=1 ad={w1*0.34u} as={w1*0.34u} pd={2*w1+0.68u} ps={2*w1+0.68u} $ wide and short, near weak inversion, so rp follows with low impedance
XM1n yn inn rn vss sg13_hv_nmos w={w1} l={l1} ng=1 ad={w1*0.34u} as={w1*0.34u} pd={2*w1+0.68u} ps={2*w1+0.68u} $ as XM1p

* Cancel the followers' gate-drain charge with the opposite input, so that a large input step
* does not kick yp and yn the wrong way. Size wx at w1/2 where it matters (gd), minimum elsewhere.
XMXp yp inn yp vss sg13_hv_nmos w={wx} l={l1} ng=1 ad={wx*0.34u} as={wx*0.34u} pd={2*wx+0.68u} ps={2*wx+0.68u} $ stays off, its two overlaps match the follower's gate-drain overlap at w1/2
XMXn yn inp yn vss sg13_hv_nmos w={wx} l={l1} ng=1 ad={wx*0.34u} as={wx*0.34u} pd={2*wx+0.68u} ps={2*wx+0.68u} $ as XMXp

* follower current
XMI1p yp pbias vdd vdd sg13_hv_pmos w={wi1} l=2u ng=1 ad={wi1*0.34u} as={wi1*0.34u} pd={2*wi1+0.68u} ps={2*wi1+0.68u} $ i1 from pbias, 1.25 uA per um
XMI1n yn pbias vdd vdd sg13_hv_pmos w={wi1} l=2u ng=1 ad={wi1*0.34u} as={wi1*0.34u} pd={2*wi1+0.68u} ps={2*wi1+0.68u} $ as XMI1p

* feedback devices carry if0 plus the resistor current
XMFp gp yp vdd vdd sg13_hv_pmos w={wf} l={lf} ng={nq} ad={nq/2*wq*0.34u} as={(nq/2+1)*wq*0.34u} pd={nq*0.34u} ps={(nq/2+1)*0.68u+2*wq} $ 0.5 um per uA of if0, about 0.25 V overdrive
XMFn gn yn vdd vdd sg13_hv_pmos w={wf} l={lf} ng={nq} ad={nq/2*wq*0.34u} as={(nq/2+1)*wq*0.34u} pd={nq*0.34u} ps={(nq/2+1)*0.68u+2*wq} $ as XMFp

* Cascode the feedback drains like the output copies, so the copy ratio does not move with the
* signal. fp and fn are tied to rp and rn except where a testbench breaks the loop.
XMFCp fp pcas gp vdd sg13_hv_pmos w={wc} l=0.5u ng=1 ad={wc*0.34u} as={wc*0.34u} pd={2*wc+0.68u} ps={2*wc+0.68u} $ as the feedback device
XMFCn fn pcas gn vdd sg13_hv_pmos w={wc} l=0.5u ng=1 ad={wc*0.34u} as={wc*0.34u} pd={2*wc+0.68u} ps={2*wc+0.68u} $ as XMFCp

* source sinks
XMSp rp nsrc vss vss sg13_hv_nmos w={wis} l=2u ng=1 ad={wis*0.34u} as={wis*0.34u} pd={2*wis+0.68u} ps={2*wis+0.68u} $ isrc = i1 + if0 from the line
XMSn rn nsrc vss vss sg13_hv_nmos w={wis} l=2u ng=1 ad={wis*0.34u} as={wis*0.34u} pd={2*wis+0.68u} ps={2*wis+0.68u} $ as XMSp

* output copies at twice the feedback current
XMOp cp yp vdd vdd sg13_hv_pmos w={2*wf} l={lf} ng={2*nq} ad={nq*wq*0.34u} as={(nq+1)*wq*0.34u} pd={2*nq*0.34u} ps={(nq+1)*0.68u+2*wq} $ twice the fingers of the feedback device
XMOn cn yn vdd vdd sg13_hv_pmos w={2*wf} l={lf} ng={2*nq} ad={nq*wq*0.34u} as={(nq+1)*wq*0.34u} pd={2*nq*0.34u} ps={(nq+1)*0.68u+2*wq} $ as XMOp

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
XMQp cq yp vdd vdd sg13_hv_pmos w={wq} l={lf} ng=1 ad={wq*0.34u} as={wq*0.34u} pd={2*wq+0.68u} ps={2*wq+0.68u} $ one finger of the feedback device
XMQn cq yn vdd vdd sg13_hv_pmos w={wq} l={lf} ng=1 ad={wq*0.34u} as={wq*0.34u} pd={2*wq+0.68u} ps={2*wq+0.68u} $ as XMQp
XMQC dq pcas cq vdd sg13_hv_pmos w={2*wc/nq} l=0.5u ng=1 ad={wc/nq*0.68u} as={wc/nq*0.68u} pd={4*wc/nq+0.68u} ps={4*wc/nq+0.68u} $ matches the cascode drain voltage of the copies

* Cascode the sink diode like the sinks, because at the sinks' 0.38 V drain voltage a plain
* diode copied 15% short and every cell pushed its excess into its output common mode. The
* sinks now take fsink of the sources exactly. Integrator cells keep 0.95, so each node's CMFB
* sinks a few uA and keeps range on both sides of the cells' random sink mismatch; the
* feedforward cells into Rsum, which has no CM loop, take 1.
XMDC dq ncas xq vss sg13_hv_nmos w={wdc} l=0.5u ng=1 ad={wdc*0.34u} as={wdc*0.34u} pd={2*wdc+0.68u} ps={2*wdc+0.68u} $ at the density of the output NMOS cascodes
XMDQ xq dq vss vss sg13_hv_nmos w={wdq} l=1u ng=1 ad={wdq*0.34u} as={wdq*0.34u} pd={2*wdq+0.68u} ps={2*wdq+0.68u} $ one finger of the sinks
XMSNp sp dq vss vss sg13_hv_nmos w={wsn} l=1u ng={nq} ad={nq/2*wu*0.34u} as={(nq/2+1)*wu*0.34u} pd={nq*0.34u} ps={(nq/2+1)*0.68u+2*wu} $ fsink times twice if0; L=1u puts the dq pole four times higher than L=2u
XMSNn sn dq vss vss sg13_hv_nmos w={wsn} l=1u ng={nq} ad={nq/2*wu*0.34u} as={(nq/2+1)*wu*0.34u} pd={nq*0.34u} ps={(nq/2+1)*0.68u+2*wu} $ as XMSNp

* wire loads
Xwyp yp vss cparasitic c=2f
Xwyn yn vss cparasitic c=2f
Xwcp cp vss cparasitic c=2f
Xwcn cn vss cparasitic c=2f
.ends

* Transconductor as drawn in gc_core: the same devices as gm, with its input pair and mirrors
* split into halves for common-centroid placement and no estimated wire loads. Keep it equal
* to gm (tests/test_gm_drawn.py compares them).
.subckt gm_drawn inp inn outp outn rp rn fp fn nsrc pbias ncas pcas vdd vss
+ i1=1.5u isrc=20u if0=18u fsink=0.95 nq=4 w1=10u l1=0.5u lf=0.6u wx=0.3u

* sizes as in gm
.param wi1={max(0.5u,i1/1.25)} wis={max(0.5u,isrc/2.5)} wc={max(0.5u,if0*0.5)}
.param wq={max(0.3u,if0*0.5/nq)} wf={nq*wq} wu={max(0.3u,if0/(2.5*nq))} wsn={nq*wu} wdq={wu/fsink}
.param wdc={max(0.3u,wc/(nq*fsink))}

* input followers in halves, placed A B B A
XM1pa yp inp rp vss sg13_hv_nmos w={w1/2} l={l1} ng=1 ad={w1/2*0.34u} as={w1/2*0.34u} pd={w1+0.68u} ps={w1+0.68u} $ half of gm's XM1p, so the A B B A halves keep its width
XM1pb yp inp rp vss sg13_hv_nmos w={w1/2} l={l1} ng=1 ad={w1/2*0.34u} as={w1/2*0.34u} pd={w1+0.68u} ps={w1+0.68u} $ as XM1pa
XM1na yn inn rn vss sg13_hv_nmos w={w1/2} l={l1} ng=1 ad={w1/2*0.34u} as={w1/2*0.34u} pd={w1+0.68u} ps={w1+0.68u} $ as XM1pa
XM1nb yn inn rn vss sg13_hv_nmos w={w1/2} l={l1} ng=1 ad={w1/2*0.34u} as={w1/2*0.34u} pd={w1+0.68u} ps={w1+0.68u} $ as XM1pa

* gate-drain charge cancellation
XMXp yp inn yp vss sg13_hv_nmos w={wx} l={l1} ng=1 ad={wx*0.34u} as={wx*0.34u} pd={2*wx+0.68u} ps={2*wx+0.68u} $ as gm's XMXp, stays off
XMXn yn inp yn vss sg13_hv_nmos w={wx} l={l1} ng=1 ad={wx*0.34u} as={wx*0.34u} pd={2*wx+0.68u} ps={2*wx+0.68u} $ as XMXp

* follower current
XMI1p yp pbias vdd vdd sg13_hv_pmos w={wi1} l=2u ng=1 ad={wi1*0.34u} as={wi1*0.34u} pd={2*wi1+0.68u} ps={2*wi1+0.68u} $ as gm's XMI1p, i1 from pbias
XMI1n yn pbias vdd vdd sg13_hv_pmos w={wi1} l=2u ng=1 ad={wi1*0.34u} as={wi1*0.34u} pd={2*wi1+0.68u} ps={2*wi1+0.68u} $ as XMI1p

* feedback devices in halves, placed A B B A
XMFpa gp yp vdd vdd sg13_hv_pmos w={wf/2} l={lf} ng={nq/2} ad={nq/4*wq*0.34u} as={(nq/4+1)*wq*0.34u} pd={nq/2*0.34u} ps={(nq/4+1)*0.68u+2*wq} $ half of gm's XMFp, half its fingers
XMFpb gp yp vdd vdd sg13_hv_pmos w={wf/2} l={lf} ng={nq/2} ad={nq/4*wq*0.34u} as={(nq/4+1)*wq*0.34u} pd={nq/2*0.34u} ps={(nq/4+1)*0.68u+2*wq} $ as XMFpa
XMFna gn yn vdd vdd sg13_hv_pmos w={wf/2} l={lf} ng={nq/2} ad={nq/4*wq*0.34u} as={(nq/4+1)*wq*0.34u} pd={nq/2*0.34u} ps={(nq/4+1)*0.68u+2*wq} $ as XMFpa
XMFnb gn yn vdd vdd sg13_hv_pmos w={wf/2} l={lf} ng={nq/2} ad={nq/4*wq*0.34u} as={(nq/4+1)*wq*0.34u} pd={nq/2*0.34u} ps={(nq/4+1)*0.68u+2*wq} $ as XMFpa

* feedback cascodes
XMFCp fp pcas gp vdd sg13_hv_pmos w={wc} l=0.5u ng=1 ad={wc*0.34u} as={wc*0.34u} pd={2*wc+0.68u} ps={2*wc+0.68u} $ as gm's XMFCp
XMFCn fn pcas gn vdd sg13_hv_pmos w={wc} l=0.5u ng=1 ad={wc*0.34u} as={wc*0.34u} pd={2*wc+0.68u} ps={2*wc+0.68u} $ as XMFCp

* source sinks
XMSp rp nsrc vss vss sg13_hv_nmos w={wis} l=2u ng=1 ad={wis*0.34u} as={wis*0.34u} pd={2*wis+0.68u} ps={2*wis+0.68u} $ as gm's XMSp, isrc from the line
XMSn rn nsrc vss vss sg13_hv_nmos w={wis} l=2u ng=1 ad={wis*0.34u} as={wis*0.34u} pd={2*wis+0.68u} ps={2*wis+0.68u} $ as XMSp

* output copies in halves, placed A B B A
XMOpa cp yp vdd vdd sg13_hv_pmos w={wf} l={lf} ng={nq} ad={nq/2*wq*0.34u} as={(nq/2+1)*wq*0.34u} pd={nq*0.34u} ps={(nq/2+1)*0.68u+2*wq} $ half of gm's XMOp, twice the feedback fingers in all
XMOpb cp yp vdd vdd sg13_hv_pmos w={wf} l={lf} ng={nq} ad={nq/2*wq*0.34u} as={(nq/2+1)*wq*0.34u} pd={nq*0.34u} ps={(nq/2+1)*0.68u+2*wq} $ as XMOpa
XMOna cn yn vdd vdd sg13_hv_pmos w={wf} l={lf} ng={nq} ad={nq/2*wq*0.34u} as={(nq/2+1)*wq*0.34u} pd={nq*0.34u} ps={(nq/2+1)*0.68u+2*wq} $ as XMOpa
XMOnb cn yn vdd vdd sg13_hv_pmos w={wf} l={lf} ng={nq} ad={nq/2*wq*0.34u} as={(nq/2+1)*wq*0.34u} pd={nq*0.34u} ps={(nq/2+1)*0.68u+2*wq} $ as XMOpa

* output cascodes
XMPCp outp pcas cp vdd sg13_hv_pmos w={2*wc} l=0.5u ng=2 ad={wc*0.34u} as={wc*0.68u} pd={wc+1.36u} ps={2*wc+2.04u} $ as gm's XMPCp
XMPCn outn pcas cn vdd sg13_hv_pmos w={2*wc} l=0.5u ng=2 ad={wc*0.34u} as={wc*0.68u} pd={wc+1.36u} ps={2*wc+2.04u} $ as XMPCp
XMNCp outp ncas sp vss sg13_hv_nmos w={wc} l=0.5u ng=1 ad={wc*0.34u} as={wc*0.34u} pd={2*wc+0.68u} ps={2*wc+0.68u} $ as gm's XMNCp
XMNCn outn ncas sn vss sg13_hv_nmos w={wc} l=0.5u ng=1 ad={wc*0.34u} as={wc*0.34u} pd={2*wc+0.68u} ps={2*wc+0.68u} $ as XMNCp

* common-mode copy and sink diode
XMQp cq yp vdd vdd sg13_hv_pmos w={wq} l={lf} ng=1 ad={wq*0.34u} as={wq*0.34u} pd={2*wq+0.68u} ps={2*wq+0.68u} $ as gm's XMQp, one feedback finger
XMQn cq yn vdd vdd sg13_hv_pmos w={wq} l={lf} ng=1 ad={wq*0.34u} as={wq*0.34u} pd={2*wq+0.68u} ps={2*wq+0.68u} $ as XMQp
XMQC dq pcas cq vdd sg13_hv_pmos w={2*wc/nq} l=0.5u ng=1 ad={wc/nq*0.68u} as={wc/nq*0.68u} pd={4*wc/nq+0.68u} ps={4*wc/nq+0.68u} $ as gm's XMQC

XMDC dq ncas xq vss sg13_hv_nmos w={wdc} l=0.5u ng=1 ad={wdc*0.34u} as={wdc*0.34u} pd={2*wdc+0.68u} ps={2*wdc+0.68u} $ as gm's XMDC
XMDQ xq dq vss vss sg13_hv_nmos w={wdq} l=1u ng=1 ad={wdq*0.34u} as={wdq*0.34u} pd={2*wdq+0.68u} ps={2*wdq+0.68u} $ as gm's XMDQ, one sink finger

* output sinks
XMSNp sp dq vss vss sg13_hv_nmos w={wsn} l=1u ng={nq} ad={nq/2*wu*0.34u} as={(nq/2+1)*wu*0.34u} pd={nq*0.34u} ps={(nq/2+1)*0.68u+2*wu} $ as gm's XMSNp, fsink times twice if0
XMSNn sn dq vss vss sg13_hv_nmos w={wsn} l=1u ng={nq} ad={nq/2*wu*0.34u} as={(nq/2+1)*wu*0.34u} pd={nq*0.34u} ps={(nq/2+1)*0.68u+2*wu} $ as XMSNp

.ends
