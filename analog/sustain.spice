* sustaining cell
.subckt sustain outp outn en enb nbias pbias vdd vss

* tail gate line, nbias when enabled and vss when not
XSt1 tg en nbias vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static, passes nbias near 0.8 V
XSt2 tg enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static

* source gate line, pbias when enabled and vdd when not
XSh1 hg enb pbias vdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static, passes pbias near 2.3 V
XSh2 hg en vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static

* cross-coupled pair with a 9 uA tail, which saturates and sets the amplitude
XMtx tx tg vss vss sg13_hv_nmos w=3.6u l=2u ng=1 ad=1.22p as=1.22p pd=7.88u ps=7.88u $ 9 uA at nbias density
XMx1 outn outp tx vss sg13_hv_nmos w=2.5u l=0.5u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u $ small gate, so the node capacitance moves little when it turns off
XMx2 outp outn tx vss sg13_hv_nmos w=2.5u l=0.5u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u $ as XMx1

* damping pair, degenerated to stay linear past the clamp amplitude (5 uA a side)
XMt1 td1 tg vss vss sg13_hv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 5 uA
XMt2 td2 tg vss vss sg13_hv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as XMt1
XMd1 outp outp td1 vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small, so its gate capacitance moves little when disabled
XMd2 outn outn td2 vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XMd1
XRd td1 td2 vss rppd w=1u l=40u b=0 m=1 $ 10.3 kohm, sets the damping conductance

* matching sources, so the nodes see no common-mode step at a mode change (9.5 uA each)
XMsp outp hg vdd vdd sg13_hv_pmos w=7.6u l=2u ng=1 ad=2.58p as=2.58p pd=15.88u ps=15.88u $ half of the 19 uA the pairs take
XMsn outn hg vdd vdd sg13_hv_pmos w=7.6u l=2u ng=1 ad=2.58p as=2.58p pd=15.88u ps=15.88u $ as XMsp
.ends
