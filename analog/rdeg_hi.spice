* degeneration array, rhigh
.subckt rdeg_hi rp rn ma mb c4b c3b c2b c1b c0b vss rn0=456k

* Switches are sized for 1.5% of an LSB at tt (1810 ohm um at tt, 2790 at ss_hot, mid-array near 0.8 V),
* because rhigh is lowest at ff_hot.
* Each segment carries the nominal on resistance, so a closed switch removes exactly its segment.
.param rlsb={0.0194*rn0} wsw={max(4u,1810*1u/(0.015*rlsb))} ron={1810*1u/wsw} rhalf={0.35*rn0-2.5*ron}
.param nf={max(1,int(wsw/10u))}

* outer halves of R_lo
XRa rp ma vss rhigh w=0.5u l={(rhalf-320)/3238*1u} b=0 m=1 $ rhigh w=0.5u is 320 ohm + 3238 ohm/um
XRb mb rn vss rhigh w=0.5u l={(rhalf-320)/3238*1u} b=0 m=1 $ as XRa

* binary segments, centred where the differential signal is zero
XR4 ma s3 vss rhigh w=0.5u l={(16*rlsb+ron-320)/3238*1u} b=0 m=1 $ 16 LSB
XR3 s3 s2 vss rhigh w=0.5u l={(8*rlsb+ron-320)/3238*1u} b=0 m=1 $ 8 LSB
XR2 s2 s1 vss rhigh w=0.5u l={(4*rlsb+ron-320)/3238*1u} b=0 m=1 $ 4 LSB
XR1 s1 s0 vss rhigh w=0.5u l={(2*rlsb+ron-320)/3238*1u} b=0 m=1 $ 2 LSB
XR0 s0 mb vss rhigh w=0.5u l={(rlsb+ron-320)/3238*1u} b=0 m=1 $ 1 LSB

* shorting switches, on while their bit is low
XS4 ma c4b s3 vss sg13_hv_nmos w={wsw} l=0.45u ng={nf} ad={wsw*0.2u} as={wsw*0.2u} pd={wsw+nf*0.68u} ps={wsw+nf*0.68u} $ on resistance under 3% of an LSB at ss_hot
XS3 s3 c3b s2 vss sg13_hv_nmos w={wsw} l=0.45u ng={nf} ad={wsw*0.2u} as={wsw*0.2u} pd={wsw+nf*0.68u} ps={wsw+nf*0.68u} $ as XS4
XS2 s2 c2b s1 vss sg13_hv_nmos w={wsw} l=0.45u ng={nf} ad={wsw*0.2u} as={wsw*0.2u} pd={wsw+nf*0.68u} ps={wsw+nf*0.68u} $ as XS4
XS1 s1 c1b s0 vss sg13_hv_nmos w={wsw} l=0.45u ng={nf} ad={wsw*0.2u} as={wsw*0.2u} pd={wsw+nf*0.68u} ps={wsw+nf*0.68u} $ as XS4
XS0 s0 c0b mb vss sg13_hv_nmos w={wsw} l=0.45u ng={nf} ad={wsw*0.2u} as={wsw*0.2u} pd={wsw+nf*0.68u} ps={wsw+nf*0.68u} $ as XS4
.ends
