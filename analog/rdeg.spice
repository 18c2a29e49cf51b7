* degeneration array, rppd
.subckt rdeg rp rn ma mb c4b c3b c2b c1b c0b vss rn0=30.0k

* Switches are sized for 1.8% of an LSB at tt (2790 ohm um at ss_hot, 1810 at tt, mid-array near 0.8 V).
* Each segment carries the nominal on resistance, so a closed switch removes exactly its segment.
.param rlsb={0.0194*rn0} wsw={max(4u,1810*1u/(0.018*rlsb))} ron={1810*1u/wsw} rhalf={0.35*rn0-2.5*ron}
.param nf={max(1,int(wsw/10u))}

* outer halves of R_lo
XRa rp ma vss rppd w=1u l={(rhalf-70)/256.9*1u} b=0 m=1 $ rppd w=1u is 70 ohm + 256.9 ohm/um
XRb mb rn vss rppd w=1u l={(rhalf-70)/256.9*1u} b=0 m=1 $ as XRa

* Binary segments in the order 8, 2, 16, 1, 4 from ma. The 16 sits in the middle, so at
* codes near 16 the closed switches sit as far either side of the electrical centre and
* carry no net differential signal (with 16 next to ma, stage 1 read 0.8% apart on I and Q
* at code 16 in the centre deck).
XR3 ma t1 vss rppd w=1u l={(8*rlsb+ron-70)/256.9*1u} b=0 m=1 $ 8 LSB
XR1 t1 t2 vss rppd w=1u l={(2*rlsb+ron-70)/256.9*1u} b=0 m=1 $ 2 LSB
XR4 t2 t3 vss rppd w=1u l={(16*rlsb+ron-70)/256.9*1u} b=0 m=1 $ 16 LSB
XR0 t3 t4 vss rppd w=1u l={(rlsb+ron-70)/256.9*1u} b=0 m=1 $ 1 LSB
XR2 t4 mb vss rppd w=1u l={(4*rlsb+ron-70)/256.9*1u} b=0 m=1 $ 4 LSB

* shorting switches, on while their bit is low
XS3 ma c3b t1 vss sg13_hv_nmos w={wsw} l=0.45u ng={nf} ad={wsw*0.2u} as={wsw*0.2u} pd={wsw+nf*0.68u} ps={wsw+nf*0.68u} $ on resistance under 3% of an LSB at ss_hot
XS1 t1 c1b t2 vss sg13_hv_nmos w={wsw} l=0.45u ng={nf} ad={wsw*0.2u} as={wsw*0.2u} pd={wsw+nf*0.68u} ps={wsw+nf*0.68u} $ as XS3
XS4 t2 c4b t3 vss sg13_hv_nmos w={wsw} l=0.45u ng={nf} ad={wsw*0.2u} as={wsw*0.2u} pd={wsw+nf*0.68u} ps={wsw+nf*0.68u} $ as XS3
XS0 t3 c0b t4 vss sg13_hv_nmos w={wsw} l=0.45u ng={nf} ad={wsw*0.2u} as={wsw*0.2u} pd={wsw+nf*0.68u} ps={wsw+nf*0.68u} $ as XS3
XS2 t4 c2b mb vss sg13_hv_nmos w={wsw} l=0.45u ng={nf} ad={wsw*0.2u} as={wsw*0.2u} pd={wsw+nf*0.68u} ps={wsw+nf*0.68u} $ as XS3
.ends
