* regulated sustaining cell
.subckt sustain_reg outp outn en enb vcm vrefp vrefn nbias pbias vdd vss

* negative conductance
* The 4 uA tail is steered between the cross-coupled pair and a neutral pair whose drains go to vdd.
* Both pairs keep their gates on the nodes, so the node capacitance stays put when the cell is off.
Xmt tt nbias vss vss sg13_hv_nmos w=1.6u l=2u ng=1 ad=0.54p as=0.54p pd=3.88u ps=3.88u $ 4 uA, enough to hold 0.2 V against 6.7 uS of loss at every corner
Xms1 tx gs tt vss sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ wide, so the steering moves within 0.1 V of nbias
Xms2 tz g tt vss sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as Xms1
Xmx1 outn outp tx vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ weak inversion, 14.5 uS across the pair at tt
Xmx2 outp outn tx vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as Xmx1
Xmz1 vdd outp tz vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ same gate as Xmx1
Xmz2 vdd outn tz vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as Xmz1

* steering gates, nbias and ctl when enabled, vss and nbias when not
Xgn gs en nbias vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static switch
Xgp gs enb nbias vdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static switch
Xgo gs enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ cuts the cross pair while disabled
Xhn g en ctl vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static switch
Xhp g enb ctl vdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static switch
Xho g enb nbias vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ neutral pair takes the whole tail while disabled
XCp ctl vss cap_cmim w=5u l=5u $ 37 fF, takes the charge of g when the gates switch

* square-law detector
* A source-coupled pair in strong inversion rises by vd^2/(8 Vov) above a follower at half its
* current, so the mean over a cycle is A^2/(16 Vov) whatever the common mode.
Xsa vdd outp vs vss sg13_hv_nmos w=1u l=7u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ long and narrow, so the pair keeps its square law over the orbit
Xsb vdd outn vs vss sg13_hv_nmos w=1u l=7u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as Xsa
Xks vs nbias vss vss sg13_hv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 0.25 uA
Xfp vdd outp fp vss sg13_hv_nmos w=1u l=7u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ follower at half the pair's current
Xfn vdd outn fn vss sg13_hv_nmos w=1u l=7u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as Xfp
Xkp fp nbias vss vss sg13_hv_nmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 0.125 uA
Xkn fn nbias vss vss sg13_hv_nmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as Xkp
XRcp fp cmf vss rhigh w=0.5u l=700u b=0 m=1 $ 1.9 Mohm, the followers swing it by about 40 nA
XRcn cmf fn vss rhigh w=0.5u l=700u b=0 m=1 $ as XRcp

* the same detector on vcm + vref/2 and vcm - vref/2
Xra vdd rp vr vss sg13_hv_nmos w=1u l=7u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as Xsa
Xrb vdd rn vr vss sg13_hv_nmos w=1u l=7u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as Xsa
Xkr vr nbias vss vss sg13_hv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as Xks
Xr0 vdd vcm c0 vss sg13_hv_nmos w=1u l=7u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as Xfp
Xk0 c0 nbias vss vss sg13_hv_nmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as Xkp

* rp and rn sit 0.139 of vrefp - vcm either side of vcm, 0.125 V apart, which sets A to 0.2 V
XRa vrefp rp vss rhigh w=0.5u l=317u b=0 m=1 $ 0.86 Mohm, 0.45 uA from vrefp
XRb rp vcm vss rhigh w=0.5u l=51u b=0 m=1 $ 0.14 Mohm
XRc vcm rn vss rhigh w=0.5u l=51u b=0 m=1 $ as XRb, the vrefp and vrefn currents cancel in vcm
XRd rn vrefn vss rhigh w=0.5u l=317u b=0 m=1 $ as XRa

* error amplifier into ctl, (vs - cmf) - (vr - c0)
Xa1 x vs sa vdd sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ weak inversion for gain
Xa2 ctl cmf sa vdd sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as Xa1
Xb1 x c0 sb vdd sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as Xa1
Xb2 ctl vr sb vdd sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as Xa1
Xta sa pbias vdd vdd sg13_hv_pmos w=0.5u l=5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 0.25 uA
Xtb sb pbias vdd vdd sg13_hv_pmos w=0.5u l=5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as Xta
Xnd x x vss vss sg13_hv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ long, so the 0.3 V between x and ctl adds little offset
Xnm ctl x vss vss sg13_hv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as Xnd

* loop filter on ctl, held at nbias while disabled so that the cell starts at half its conductance
XRz ctl cz vss rhigh w=0.5u l=1400u b=0 m=1 $ 3.8 Mohm, damps the amplitude loop
XCc cz vss cap_cmim w=8u l=8u $ 95 fF
Xpre ctl enb nbias vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static switch
.ends
