* loop filter
.subckt filter inip inin inqp inqn dip din dqp dqn yip yin yqp yqn vcm c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b
+ cal calb hold holdb nbias pbias ncas pcas ntrk vdd vss

* Array nominals rn0 are 0.90 x 0.85 x 2/gm: the input followers pass about 0.85 of the input to
* the resistor, and the 10% centres tt near code 16 with the filter's own parasitics (centre deck). The rppd cells take i1 + if0 from ntrk, so if0
* follows 1/R(code). The replica's voltage is a gate-source voltage, which falls 7% from tt to
* ff_hot, so each isrc is set for 1.21 times the peak resistor current at ff_hot and code 31, the
* worst case in gm_dc. g2 and gb1 take a fixed if0 from nbias, sized for code 0 at ff_hot.

* I path, input muting
Xm1ip inip vcm cal calb g1ip vdd vss tgmux
Xm1in inin vcm cal calb g1in vdd vss tgmux

* I stage 1: g1, -gd, -g2, -gb1
Xg1i g1ip g1in s1ip s1in r1ip r1in r1ip r1in ntrk pbias ncas pcas vdd vss gm i1=1.5u isrc=17.7u if0=17u
Xr1i r1ip r1in m1ia m1ib c4b c3b c2b c1b c0b vss rdeg rn0=42.6k
* gd's followers run at 6 uA with short copies, so that yp and yn slew within about a
* nanosecond after a DAC step. The wider followers keep rp and rn up for the sinks at ss_cold.
Xgdi dip din s1in s1ip rdip rdin rdip rdin ntrk pbias ncas pcas vdd vss gm i1=6u isrc=26.8u if0=21u w1=40u wx=20u lf=0.45u
Xrdi rdip rdin mdia mdib c4b c3b c2b c1b c0b vss rdeg rn0=42.6k
Xg2ai s1ip s1in s1in s1ip r2aip r2ain r2aip r2ain nbias pbias ncas pcas vdd vss gm i1=0.4u isrc=2.7u if0=2.2u
Xr2ai r2aip r2ain m2aia m2aib c4b c3b c2b c1b c0b vss rdeg_hi rn0=438.3k
Xmbip s2ip vcm cal calb gbip vdd vss tgmux
Xmbin s2in vcm cal calb gbin vdd vss tgmux
Xgbi gbip gbin s1in s1ip rbip rbin rbip rbin nbias pbias ncas pcas vdd vss gm i1=0.2u isrc=0.93u if0=0.7u
Xrbi rbip rbin mbia mbib c4b c3b c2b c1b c0b vss rdeg_hi rn0=1.42meg
Xs1i s1ip s1in cal calb nbias pbias vdd vss sustain
Xcm1i s1ip s1in vcm cm1i cm1i hold pbias vdd vss cmfb
XCti s1ip s1in cap_cmim w=2.3u l=2.3u $ trim against the stage-2 node, set by the node_cap bench

* I stage 2: g1b (steered to vcm in calibration), -g2, dummies
Xg1bi s1ip s1in o1bip o1bin r1bip r1bin r1bip r1bin ntrk pbias ncas pcas vdd vss gm i1=1.5u isrc=11.7u if0=10.7u
Xr1bi r1bip r1bin m1bia m1bib c4b c3b c2b c1b c0b vss rdeg rn0=42.6k
Xmoip s2ip vcm cal calb o1bip vdd vss tgmux
Xmoin s2in vcm cal calb o1bin vdd vss tgmux
Xg2bi s2ip s2in s2in s2ip r2bip r2bin r2bip r2bin nbias pbias ncas pcas vdd vss gm i1=0.4u isrc=2.7u if0=2.2u
Xr2bi r2bip r2bin m2bia m2bib c4b c3b c2b c1b c0b vss rdeg_hi rn0=438.3k
Xdmi s2ip s2in vss dummy2
Xcm2i s2ip s2in vcm cm2i cm2i hold pbias vdd vss cmfb

* I feedforward into Rsum
* gm1, gm2 and the DAC-to-Y path run at 0.94 of their plan values against a 1/0.94 larger
* Rsum, which keeps Y and saves about 25 uA, because only their ratio sets Y's sign.
Xf1i s1ip s1in yip yin rf1ip rf1in rf1ip rf1in ntrk pbias ncas pcas vdd vss gm i1=1.5u isrc=11.1u if0=10.1u fsink=1
Xrf1i rf1ip rf1in mf1ia mf1ib c4b c3b c2b c1b c0b vss rdeg rn0=44.0k
Xf2i s2ip s2in yip yin rf2ip rf2in rf2ip rf2in ntrk pbias ncas pcas vdd vss gm i1=1.5u isrc=7.4u if0=6.25u fsink=1
Xrf2i rf2ip rf2in mf2ia mf2ib c4b c3b c2b c1b c0b vss rdeg rn0=72.6k
XRsip yip vcm vss rppd w=1u l=41.14u b=0 m=1 $ Rsum, 10.64 kohm
XRsin yin vcm vss rppd w=1u l=41.14u b=0 m=1 $ as XRsip

* Q path, input muting
Xm1qp inqp vcm cal calb g1qp vdd vss tgmux
Xm1qn inqn vcm cal calb g1qn vdd vss tgmux

* Q stage 1: g1, -gd, -g2, -gb1
Xg1q g1qp g1qn s1qp s1qn r1qp r1qn r1qp r1qn ntrk pbias ncas pcas vdd vss gm i1=1.5u isrc=17.7u if0=17u
Xr1q r1qp r1qn m1qa m1qb c4b c3b c2b c1b c0b vss rdeg rn0=42.6k
Xgdq dqp dqn s1qn s1qp rdqp rdqn rdqp rdqn ntrk pbias ncas pcas vdd vss gm i1=6u isrc=26.8u if0=21u w1=40u wx=20u lf=0.45u
Xrdq rdqp rdqn mdqa mdqb c4b c3b c2b c1b c0b vss rdeg rn0=42.6k
Xg2aq s1qp s1qn s1qn s1qp r2aqp r2aqn r2aqp r2aqn nbias pbias ncas pcas vdd vss gm i1=0.4u isrc=2.7u if0=2.2u
Xr2aq r2aqp r2aqn m2aqa m2aqb c4b c3b c2b c1b c0b vss rdeg_hi rn0=438.3k
Xmbqp s2qp vcm cal calb gbqp vdd vss tgmux
Xmbqn s2qn vcm cal calb gbqn vdd vss tgmux
Xgbq gbqp gbqn s1qn s1qp rbqp rbqn rbqp rbqn nbias pbias ncas pcas vdd vss gm i1=0.2u isrc=0.93u if0=0.7u
Xrbq rbqp rbqn mbqa mbqb c4b c3b c2b c1b c0b vss rdeg_hi rn0=1.42meg
Xs1q s1qp s1qn cal calb nbias pbias vdd vss sustain
Xcm1q s1qp s1qn vcm cm1q cm1q hold pbias vdd vss cmfb
XCtq s1qp s1qn cap_cmim w=2.3u l=2.3u $ trim against the stage-2 node, set by the node_cap bench

* Q stage 2: g1b (steered to vcm in calibration), -g2, dummies
Xg1bq s1qp s1qn o1bqp o1bqn r1bqp r1bqn r1bqp r1bqn ntrk pbias ncas pcas vdd vss gm i1=1.5u isrc=11.7u if0=10.7u
Xr1bq r1bqp r1bqn m1bqa m1bqb c4b c3b c2b c1b c0b vss rdeg rn0=42.6k
Xmoqp s2qp vcm cal calb o1bqp vdd vss tgmux
Xmoqn s2qn vcm cal calb o1bqn vdd vss tgmux
Xg2bq s2qp s2qn s2qn s2qp r2bqp r2bqn r2bqp r2bqn nbias pbias ncas pcas vdd vss gm i1=0.4u isrc=2.7u if0=2.2u
Xr2bq r2bqp r2bqn m2bqa m2bqb c4b c3b c2b c1b c0b vss rdeg_hi rn0=438.3k
Xdmq s2qp s2qn vss dummy2
Xcm2q s2qp s2qn vcm cm2q cm2q hold pbias vdd vss cmfb

* Q feedforward into Rsum
Xf1q s1qp s1qn yqp yqn rf1qp rf1qn rf1qp rf1qn ntrk pbias ncas pcas vdd vss gm i1=1.5u isrc=11.1u if0=10.1u fsink=1
Xrf1q rf1qp rf1qn mf1qa mf1qb c4b c3b c2b c1b c0b vss rdeg rn0=44.0k
Xf2q s2qp s2qn yqp yqn rf2qp rf2qn rf2qp rf2qn ntrk pbias ncas pcas vdd vss gm i1=1.5u isrc=7.4u if0=6.25u fsink=1
Xrf2q rf2qp rf2qn mf2qa mf2qb c4b c3b c2b c1b c0b vss rdeg rn0=72.6k
XRsqp yqp vcm vss rppd w=1u l=41.14u b=0 m=1 $ Rsum, 10.64 kohm
XRsqn yqn vcm vss rppd w=1u l=41.14u b=0 m=1 $ as XRsqp

* cross-coupling, one gc pair a stage
Xgc1 s1ip s1in s1qp s1qn c4b c3b c2b c1b c0b ntrk pbias ncas pcas x1p x1n x1p x1n vdd vss gc_core
Xgc2 s2ip s2in s2qp s2qn c4b c3b c2b c1b c0b ntrk pbias ncas pcas x2p x2n x2p x2n vdd vss gc_core

* wire loads
Xws1ip s1ip vss cparasitic c=20f
Xws1in s1in vss cparasitic c=20f
Xws1qp s1qp vss cparasitic c=20f
Xws1qn s1qn vss cparasitic c=20f
Xws2ip s2ip vss cparasitic c=20f
Xws2in s2in vss cparasitic c=20f
Xws2qp s2qp vss cparasitic c=20f
Xws2qn s2qn vss cparasitic c=20f
Xwyip yip vss cparasitic c=15f
Xwyin yin vss cparasitic c=15f
Xwyqp yqp vss cparasitic c=15f
Xwyqn yqn vss cparasitic c=15f
Xwinip inip vss cparasitic c=10f
Xwinin inin vss cparasitic c=10f
Xwinqp inqp vss cparasitic c=10f
Xwinqn inqn vss cparasitic c=10f
Xwdip dip vss cparasitic c=10f
Xwdin din vss cparasitic c=10f
Xwdqp dqp vss cparasitic c=10f
Xwdqn dqn vss cparasitic c=10f
Xwvcm vcm vss cparasitic c=30f
Xwcal cal vss cparasitic c=20f
Xwcalb calb vss cparasitic c=20f
Xwhold hold vss cparasitic c=20f
Xwnbias nbias vss cparasitic c=30f
Xwpbias pbias vss cparasitic c=30f
Xwncas ncas vss cparasitic c=30f
Xwpcas pcas vss cparasitic c=30f
Xwntrk ntrk vss cparasitic c=40f
.ends
