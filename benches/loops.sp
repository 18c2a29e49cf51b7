local and common-mode loop margins
* every transconductor variant and every CM loop, each broken at pins of its own cell
.param b4=0 b3=0 b2=0 b1=0 b0=0

* supplies and trim code; each loop has a bias block of its own, so the injections do not meet
Vdd vdd 0 {vdd}
Vcm vcm 0 1.65
V4 c4 0 {vdd*b4}
V3 c3 0 {vdd*b3}
V2 c2 0 {vdd*b2}
V1 c1 0 {vdd*b1}
V0 c0 0 {vdd*b0}
V4b c4b 0 {vdd*(1-b4)}
V3b c3b 0 {vdd*(1-b3)}
V2b c2b 0 {vdd*(1-b2)}
V1b c1b 0 {vdd*(1-b1)}
V0b c0b 0 {vdd*(1-b0)}
Vcal cal 0 0
Vcalb calb 0 {vdd}
Vhold hold 0 0

* g1, p-side loop broken between its feedback drain and its source node
Ib_g1 vdd ib_g1 10u
Xb_g1 ib_g1 nb_g1 pb_g1 nc_g1 pc_g1 nt_g1 c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b vdd 0 bias
Rg1ip g1_xp vcm 1k
Rg1in g1_xn vcm 1k
Xmg1p g1_xp vcm cal calb g1_ip vdd 0 tgmux
Xmg1n g1_xn vcm cal calb g1_in vdd 0 tgmux
Rg1op g1_op vcm 1k
Rg1on g1_on vcm 1k
Xxg1 g1_ip g1_in g1_op g1_on g1_rp g1_rn g1_fp g1_rn nt_g1 pb_g1 nc_g1 pc_g1 vdd 0 gm i1=1.5u isrc=17.7u if0=17u
XRxg1 g1_rp g1_rn xg1_ma xg1_mb c4b c3b c2b c1b c0b 0 rdeg rn0=42.6k
Vz_g1 g1_rp g1_fp dc 0 ac 0
Iz_g1 0 g1_rp dc 0 ac 0

* gd, p-side loop broken between its feedback drain and its source node
Ib_gd vdd ib_gd 10u
Xb_gd ib_gd nb_gd pb_gd nc_gd pc_gd nt_gd c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b vdd 0 bias
Rgdip gd_xp vcm 1k
Rgdin gd_xn vcm 1k
Rgdipx gd_xp gd_ip 0.001
Rgdinx gd_xn gd_in 0.001
Rgdop gd_op vcm 1k
Rgdon gd_on vcm 1k
Xxgd gd_ip gd_in gd_op gd_on gd_rp gd_rn gd_fp gd_rn nt_gd pb_gd nc_gd pc_gd vdd 0 gm i1=6u isrc=26.8u if0=21u w1=40u wx=20u lf=0.45u
XRxgd gd_rp gd_rn xgd_ma xgd_mb c4b c3b c2b c1b c0b 0 rdeg rn0=42.6k
Vz_gd gd_rp gd_fp dc 0 ac 0
Iz_gd 0 gd_rp dc 0 ac 0

* g1b, p-side loop broken between its feedback drain and its source node
Ib_g1b vdd ib_g1b 10u
Xb_g1b ib_g1b nb_g1b pb_g1b nc_g1b pc_g1b nt_g1b c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b vdd 0 bias
Rg1bip g1b_xp vcm 1k
Rg1bin g1b_xn vcm 1k
Rg1bipx g1b_xp g1b_ip 0.001
Rg1binx g1b_xn g1b_in 0.001
Rg1bop g1b_op vcm 1k
Rg1bon g1b_on vcm 1k
Xxg1b g1b_ip g1b_in g1b_op g1b_on g1b_rp g1b_rn g1b_fp g1b_rn nt_g1b pb_g1b nc_g1b pc_g1b vdd 0 gm i1=1.5u isrc=11.7u if0=10.7u
XRxg1b g1b_rp g1b_rn xg1b_ma xg1b_mb c4b c3b c2b c1b c0b 0 rdeg rn0=42.6k
Vz_g1b g1b_rp g1b_fp dc 0 ac 0
Iz_g1b 0 g1b_rp dc 0 ac 0

* g2, p-side loop broken between its feedback drain and its source node
Ib_g2 vdd ib_g2 10u
Xb_g2 ib_g2 nb_g2 pb_g2 nc_g2 pc_g2 nt_g2 c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b vdd 0 bias
Rg2ip g2_xp vcm 1k
Rg2in g2_xn vcm 1k
Rg2ipx g2_xp g2_ip 0.001
Rg2inx g2_xn g2_in 0.001
Rg2op g2_op vcm 1k
Rg2on g2_on vcm 1k
Xxg2 g2_ip g2_in g2_op g2_on g2_rp g2_rn g2_fp g2_rn nb_g2 pb_g2 nc_g2 pc_g2 vdd 0 gm i1=0.4u isrc=2.7u if0=2.2u
XRxg2 g2_rp g2_rn xg2_ma xg2_mb c4b c3b c2b c1b c0b 0 rdeg_hi rn0=438.3k
Vz_g2 g2_rp g2_fp dc 0 ac 0
Iz_g2 0 g2_rp dc 0 ac 0

* gb1, p-side loop broken between its feedback drain and its source node
Ib_gb1 vdd ib_gb1 10u
Xb_gb1 ib_gb1 nb_gb1 pb_gb1 nc_gb1 pc_gb1 nt_gb1 c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b vdd 0 bias
Rgb1ip gb1_xp vcm 1k
Rgb1in gb1_xn vcm 1k
Xmgb1p gb1_xp vcm cal calb gb1_ip vdd 0 tgmux
Xmgb1n gb1_xn vcm cal calb gb1_in vdd 0 tgmux
Rgb1op gb1_op vcm 1k
Rgb1on gb1_on vcm 1k
Xxgb1 gb1_ip gb1_in gb1_op gb1_on gb1_rp gb1_rn gb1_fp gb1_rn nb_gb1 pb_gb1 nc_gb1 pc_gb1 vdd 0 gm i1=0.2u isrc=0.93u if0=0.7u
XRxgb1 gb1_rp gb1_rn xgb1_ma xgb1_mb c4b c3b c2b c1b c0b 0 rdeg_hi rn0=1.42meg
Vz_gb1 gb1_rp gb1_fp dc 0 ac 0
Iz_gb1 0 gb1_rp dc 0 ac 0

* gc, p-side loop broken between its feedback drain and its source node
Ib_gc vdd ib_gc 10u
Xb_gc ib_gc nb_gc pb_gc nc_gc pc_gc nt_gc c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b vdd 0 bias
Rgcip gc_xp vcm 1k
Rgcin gc_xn vcm 1k
Rgcipx gc_xp gc_ip 0.001
Rgcinx gc_xn gc_in 0.001
Rgcop gc_op vcm 1k
Rgcon gc_on vcm 1k
Xxgc gc_ip gc_in gc_op gc_on gc_rp gc_rn gc_fp gc_rn nt_gc pb_gc nc_gc pc_gc vdd 0 gm i1=1.5u isrc=15.8u if0=20u
XRxgc gc_rp gc_rn xgc_ma xgc_mb c4b c3b c2b c1b c0b 0 rdeg rn0=30.0k
XCxgc xgc_ma xgc_mb cap_cmim w=7u l=7u
Vz_gc gc_rp gc_fp dc 0 ac 0
Iz_gc 0 gc_rp dc 0 ac 0

* gm1, p-side loop broken between its feedback drain and its source node
Ib_gm1 vdd ib_gm1 10u
Xb_gm1 ib_gm1 nb_gm1 pb_gm1 nc_gm1 pc_gm1 nt_gm1 c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b vdd 0 bias
Rgm1ip gm1_xp vcm 1k
Rgm1in gm1_xn vcm 1k
Rgm1ipx gm1_xp gm1_ip 0.001
Rgm1inx gm1_xn gm1_in 0.001
Rgm1op gm1_op vcm 1k
Rgm1on gm1_on vcm 1k
Xxgm1 gm1_ip gm1_in gm1_op gm1_on gm1_rp gm1_rn gm1_fp gm1_rn nt_gm1 pb_gm1 nc_gm1 pc_gm1 vdd 0 gm i1=1.5u isrc=11.1u if0=10.1u fsink=1
XRxgm1 gm1_rp gm1_rn xgm1_ma xgm1_mb c4b c3b c2b c1b c0b 0 rdeg rn0=44.0k
Vz_gm1 gm1_rp gm1_fp dc 0 ac 0
Iz_gm1 0 gm1_rp dc 0 ac 0

* gm2, p-side loop broken between its feedback drain and its source node
Ib_gm2 vdd ib_gm2 10u
Xb_gm2 ib_gm2 nb_gm2 pb_gm2 nc_gm2 pc_gm2 nt_gm2 c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b vdd 0 bias
Rgm2ip gm2_xp vcm 1k
Rgm2in gm2_xn vcm 1k
Rgm2ipx gm2_xp gm2_ip 0.001
Rgm2inx gm2_xn gm2_in 0.001
Rgm2op gm2_op vcm 1k
Rgm2on gm2_on vcm 1k
Xxgm2 gm2_ip gm2_in gm2_op gm2_on gm2_rp gm2_rn gm2_fp gm2_rn nt_gm2 pb_gm2 nc_gm2 pc_gm2 vdd 0 gm i1=1.5u isrc=7.4u if0=6.25u fsink=1
XRxgm2 gm2_rp gm2_rn xgm2_ma xgm2_mb c4b c3b c2b c1b c0b 0 rdeg rn0=72.6k
Vz_gm2 gm2_rp gm2_fp dc 0 ac 0
Iz_gm2 0 gm2_rp dc 0 ac 0

* stage-1 node pair na with every cell that the filter puts on it, CM loop broken between ctl and the sink gates
Ib_na vdd ib_na 10u
Xb_na ib_na nb_na pb_na nc_na pc_na nt_na c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b vdd 0 bias
XCnaa nap nan cap_cmim w=25.77u l=25.77u
XCnab nan nap cap_cmim w=25.77u l=25.77u
Xwnap nap 0 cparasitic c=20f
Xwnan nan 0 cparasitic c=20f
Rnaq1 naq1 vcm 1k
Rnaq2 naq2 vcm 1k
Rnay1 nay1 vcm 5k
Rnay2 nay2 vcm 5k
Xnagc vcm vcm nap nan nac1 nac2 nac1 nac2 nt_na pb_na nc_na pc_na vdd 0 gm i1=1.5u isrc=15.8u if0=20u
XRnagc nac1 nac2 nagc_ma nagc_mb c4b c3b c2b c1b c0b 0 rdeg rn0=30.0k
XCnagc nagc_ma nagc_mb cap_cmim w=7u l=7u
Xnagcq nap nan naq1 naq2 nak1 nak2 nak1 nak2 nt_na pb_na nc_na pc_na vdd 0 gm i1=1.5u isrc=15.8u if0=20u
XRnagcq nak1 nak2 nagcq_ma nagcq_mb c4b c3b c2b c1b c0b 0 rdeg rn0=30.0k
XCnagcq nagcq_ma nagcq_mb cap_cmim w=7u l=7u
Xnag2 nap nan nan nap nae1 nae2 nae1 nae2 nb_na pb_na nc_na pc_na vdd 0 gm i1=0.4u isrc=2.7u if0=2.2u
XRnag2 nae1 nae2 nag2_ma nag2_mb c4b c3b c2b c1b c0b 0 rdeg_hi rn0=438.3k
Xmna1 vcm vcm 0 vdd nai1 vdd 0 tgmux
Xmna2 vcm vcm 0 vdd nai2 vdd 0 tgmux
Xnag1 nai1 nai2 nap nan naa1 naa2 naa1 naa2 nt_na pb_na nc_na pc_na vdd 0 gm i1=1.5u isrc=17.7u if0=17u
XRnag1 naa1 naa2 nag1_ma nag1_mb c4b c3b c2b c1b c0b 0 rdeg rn0=42.6k
Xnagd vcm vcm nan nap nad1 nad2 nad1 nad2 nt_na pb_na nc_na pc_na vdd 0 gm i1=6u isrc=26.8u if0=21u w1=40u wx=20u lf=0.45u
XRnagd nad1 nad2 nagd_ma nagd_mb c4b c3b c2b c1b c0b 0 rdeg rn0=42.6k
Xmna3 vcm vcm 0 vdd nab1 vdd 0 tgmux
Xmna4 vcm vcm 0 vdd nab2 vdd 0 tgmux
Xnagb nab1 nab2 nan nap naf1 naf2 naf1 naf2 nb_na pb_na nc_na pc_na vdd 0 gm i1=0.2u isrc=0.93u if0=0.7u
XRnagb naf1 naf2 nagb_ma nagb_mb c4b c3b c2b c1b c0b 0 rdeg_hi rn0=1.42meg
Xnag1b nap nan nao1 nao2 nah1 nah2 nah1 nah2 nt_na pb_na nc_na pc_na vdd 0 gm i1=1.5u isrc=11.7u if0=10.7u
XRnag1b nah1 nah2 nag1b_ma nag1b_mb c4b c3b c2b c1b c0b 0 rdeg rn0=42.6k
Xmna5 vcm vcm 0 vdd nao1 vdd 0 tgmux
Xmna6 vcm vcm 0 vdd nao2 vdd 0 tgmux
Xnagm1 nap nan nay1 nay2 naj1 naj2 naj1 naj2 nt_na pb_na nc_na pc_na vdd 0 gm i1=1.5u isrc=11.1u if0=10.1u fsink=1
XRnagm1 naj1 naj2 nagm1_ma nagm1_mb c4b c3b c2b c1b c0b 0 rdeg rn0=44.0k
Xsna nap nan 0 vdd nb_na pb_na vdd 0 sustain
XCtna nap nan cap_cmim w=2.55u l=2.55u
Xcmna nap nan vcm nactl nacmg 0 pb_na vdd 0 cmfb
Vz_na nacmg nactl dc 0 ac 0
Iz_na 0 nacmg dc 0 ac 0

* stage-1 node pair nk with every cell that the filter puts on it, CM loop broken between ctl and the sink gates
Ib_nk vdd ib_nk 10u
Xb_nk ib_nk nb_nk pb_nk nc_nk pc_nk nt_nk c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b vdd 0 bias
XCnka nkp nkn cap_cmim w=25.77u l=25.77u
XCnkb nkn nkp cap_cmim w=25.77u l=25.77u
Xwnkp nkp 0 cparasitic c=20f
Xwnkn nkn 0 cparasitic c=20f
Rnkq1 nkq1 vcm 1k
Rnkq2 nkq2 vcm 1k
Rnky1 nky1 vcm 5k
Rnky2 nky2 vcm 5k
Xnkgc vcm vcm nkp nkn nkc1 nkc2 nkc1 nkc2 nt_nk pb_nk nc_nk pc_nk vdd 0 gm i1=1.5u isrc=15.8u if0=20u
XRnkgc nkc1 nkc2 nkgc_ma nkgc_mb c4b c3b c2b c1b c0b 0 rdeg rn0=30.0k
XCnkgc nkgc_ma nkgc_mb cap_cmim w=7u l=7u
Xnkgcq nkp nkn nkq1 nkq2 nkk1 nkk2 nkk1 nkk2 nt_nk pb_nk nc_nk pc_nk vdd 0 gm i1=1.5u isrc=15.8u if0=20u
XRnkgcq nkk1 nkk2 nkgcq_ma nkgcq_mb c4b c3b c2b c1b c0b 0 rdeg rn0=30.0k
XCnkgcq nkgcq_ma nkgcq_mb cap_cmim w=7u l=7u
Xnkg2 nkp nkn nkn nkp nke1 nke2 nke1 nke2 nb_nk pb_nk nc_nk pc_nk vdd 0 gm i1=0.4u isrc=2.7u if0=2.2u
XRnkg2 nke1 nke2 nkg2_ma nkg2_mb c4b c3b c2b c1b c0b 0 rdeg_hi rn0=438.3k
Xmnk1 vcm vcm vdd 0 nki1 vdd 0 tgmux
Xmnk2 vcm vcm vdd 0 nki2 vdd 0 tgmux
Xnkg1 nki1 nki2 nkp nkn nka1 nka2 nka1 nka2 nt_nk pb_nk nc_nk pc_nk vdd 0 gm i1=1.5u isrc=17.7u if0=17u
XRnkg1 nka1 nka2 nkg1_ma nkg1_mb c4b c3b c2b c1b c0b 0 rdeg rn0=42.6k
Xnkgd vcm vcm nkn nkp nkd1 nkd2 nkd1 nkd2 nt_nk pb_nk nc_nk pc_nk vdd 0 gm i1=6u isrc=26.8u if0=21u w1=40u wx=20u lf=0.45u
XRnkgd nkd1 nkd2 nkgd_ma nkgd_mb c4b c3b c2b c1b c0b 0 rdeg rn0=42.6k
Xmnk3 vcm vcm vdd 0 nkb1 vdd 0 tgmux
Xmnk4 vcm vcm vdd 0 nkb2 vdd 0 tgmux
Xnkgb nkb1 nkb2 nkn nkp nkf1 nkf2 nkf1 nkf2 nb_nk pb_nk nc_nk pc_nk vdd 0 gm i1=0.2u isrc=0.93u if0=0.7u
XRnkgb nkf1 nkf2 nkgb_ma nkgb_mb c4b c3b c2b c1b c0b 0 rdeg_hi rn0=1.42meg
Xnkg1b nkp nkn nko1 nko2 nkh1 nkh2 nkh1 nkh2 nt_nk pb_nk nc_nk pc_nk vdd 0 gm i1=1.5u isrc=11.7u if0=10.7u
XRnkg1b nkh1 nkh2 nkg1b_ma nkg1b_mb c4b c3b c2b c1b c0b 0 rdeg rn0=42.6k
Xmnk5 vcm vcm vdd 0 nko1 vdd 0 tgmux
Xmnk6 vcm vcm vdd 0 nko2 vdd 0 tgmux
Xnkgm1 nkp nkn nky1 nky2 nkj1 nkj2 nkj1 nkj2 nt_nk pb_nk nc_nk pc_nk vdd 0 gm i1=1.5u isrc=11.1u if0=10.1u fsink=1
XRnkgm1 nkj1 nkj2 nkgm1_ma nkgm1_mb c4b c3b c2b c1b c0b 0 rdeg rn0=44.0k
Xsnk nkp nkn vdd 0 nb_nk pb_nk vdd 0 sustain
XCtnk nkp nkn cap_cmim w=2.55u l=2.55u
Xcmnk nkp nkn vcm nkctl nkcmg 0 pb_nk vdd 0 cmfb
Vz_nk nkcmg nkctl dc 0 ac 0
Iz_nk 0 nkcmg dc 0 ac 0

* stage-2 node pair nc with every cell that the filter puts on it, CM loop broken between ctl and the sink gates
Ib_nc vdd ib_nc 10u
Xb_nc ib_nc nb_nc pb_nc nc_nc pc_nc nt_nc c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b vdd 0 bias
XCnca ncp ncn cap_cmim w=25.77u l=25.77u
XCncb ncn ncp cap_cmim w=25.77u l=25.77u
Xwncp ncp 0 cparasitic c=20f
Xwncn ncn 0 cparasitic c=20f
Rncq1 ncq1 vcm 1k
Rncq2 ncq2 vcm 1k
Rncy1 ncy1 vcm 5k
Rncy2 ncy2 vcm 5k
Xncgc vcm vcm ncp ncn ncc1 ncc2 ncc1 ncc2 nt_nc pb_nc nc_nc pc_nc vdd 0 gm i1=1.5u isrc=15.8u if0=20u
XRncgc ncc1 ncc2 ncgc_ma ncgc_mb c4b c3b c2b c1b c0b 0 rdeg rn0=30.0k
XCncgc ncgc_ma ncgc_mb cap_cmim w=7u l=7u
Xncgcq ncp ncn ncq1 ncq2 nck1 nck2 nck1 nck2 nt_nc pb_nc nc_nc pc_nc vdd 0 gm i1=1.5u isrc=15.8u if0=20u
XRncgcq nck1 nck2 ncgcq_ma ncgcq_mb c4b c3b c2b c1b c0b 0 rdeg rn0=30.0k
XCncgcq ncgcq_ma ncgcq_mb cap_cmim w=7u l=7u
Xncg2 ncp ncn ncn ncp nce1 nce2 nce1 nce2 nb_nc pb_nc nc_nc pc_nc vdd 0 gm i1=0.4u isrc=2.7u if0=2.2u
XRncg2 nce1 nce2 ncg2_ma ncg2_mb c4b c3b c2b c1b c0b 0 rdeg_hi rn0=438.3k
Xncg1b vcm vcm nco1 nco2 nch1 nch2 nch1 nch2 nt_nc pb_nc nc_nc pc_nc vdd 0 gm i1=1.5u isrc=11.7u if0=10.7u
XRncg1b nch1 nch2 ncg1b_ma ncg1b_mb c4b c3b c2b c1b c0b 0 rdeg rn0=42.6k
Xmnc5 ncp vcm 0 vdd nco1 vdd 0 tgmux
Xmnc6 ncn vcm 0 vdd nco2 vdd 0 tgmux
Xmnc3 ncp vcm 0 vdd ncb1 vdd 0 tgmux
Xmnc4 ncn vcm 0 vdd ncb2 vdd 0 tgmux
Xncgb ncb1 ncb2 ncq1 ncq2 ncf1 ncf2 ncf1 ncf2 nb_nc pb_nc nc_nc pc_nc vdd 0 gm i1=0.2u isrc=0.93u if0=0.7u
XRncgb ncf1 ncf2 ncgb_ma ncgb_mb c4b c3b c2b c1b c0b 0 rdeg_hi rn0=1.42meg
Xncgm2 ncp ncn ncy1 ncy2 ncj1 ncj2 ncj1 ncj2 nt_nc pb_nc nc_nc pc_nc vdd 0 gm i1=1.5u isrc=7.4u if0=6.25u fsink=1
XRncgm2 ncj1 ncj2 ncgm2_ma ncgm2_mb c4b c3b c2b c1b c0b 0 rdeg rn0=72.6k
Xdnc ncp ncn 0 dummy2
Xcmnc ncp ncn vcm ncctl nccmg 0 pb_nc vdd 0 cmfb
Vz_nc nccmg ncctl dc 0 ac 0
Iz_nc 0 nccmg dc 0 ac 0


* Principal phase, so a loop whose low-frequency phase starts on another branch reads the same.
.control
set num_threads=1
let worst = 999
let worstcm = 999

* code 0
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
reset
alter vz_g1 acmag=1
alter iz_g1 acmag=0
alter vz_gd acmag=1
alter iz_gd acmag=0
alter vz_g1b acmag=1
alter iz_g1b acmag=0
alter vz_g2 acmag=1
alter iz_g2 acmag=0
alter vz_gb1 acmag=1
alter iz_gb1 acmag=0
alter vz_gc acmag=1
alter iz_gc acmag=0
alter vz_gm1 acmag=1
alter iz_gm1 acmag=0
alter vz_gm2 acmag=1
alter iz_gm2 acmag=0
alter vz_na acmag=1
alter iz_na acmag=0
alter vz_nk acmag=1
alter iz_nk acmag=0
alter vz_nc acmag=1
alter iz_nc acmag=0
ac dec 20 1e5 3e9
let vA1_g1 = v(g1_rp)
let vB1_g1 = v(g1_fp)
let i1_g1 = -i(vz_g1)
let vA1_gd = v(gd_rp)
let vB1_gd = v(gd_fp)
let i1_gd = -i(vz_gd)
let vA1_g1b = v(g1b_rp)
let vB1_g1b = v(g1b_fp)
let i1_g1b = -i(vz_g1b)
let vA1_g2 = v(g2_rp)
let vB1_g2 = v(g2_fp)
let i1_g2 = -i(vz_g2)
let vA1_gb1 = v(gb1_rp)
let vB1_gb1 = v(gb1_fp)
let i1_gb1 = -i(vz_gb1)
let vA1_gc = v(gc_rp)
let vB1_gc = v(gc_fp)
let i1_gc = -i(vz_gc)
let vA1_gm1 = v(gm1_rp)
let vB1_gm1 = v(gm1_fp)
let i1_gm1 = -i(vz_gm1)
let vA1_gm2 = v(gm2_rp)
let vB1_gm2 = v(gm2_fp)
let i1_gm2 = -i(vz_gm2)
let vA1_na = v(nacmg)
let vB1_na = v(nactl)
let i1_na = -i(vz_na)
let vA1_nk = v(nkcmg)
let vB1_nk = v(nkctl)
let i1_nk = -i(vz_nk)
let vA1_nc = v(nccmg)
let vB1_nc = v(ncctl)
let i1_nc = -i(vz_nc)
alter vz_g1 acmag=0
alter iz_g1 acmag=1
alter vz_gd acmag=0
alter iz_gd acmag=1
alter vz_g1b acmag=0
alter iz_g1b acmag=1
alter vz_g2 acmag=0
alter iz_g2 acmag=1
alter vz_gb1 acmag=0
alter iz_gb1 acmag=1
alter vz_gc acmag=0
alter iz_gc acmag=1
alter vz_gm1 acmag=0
alter iz_gm1 acmag=1
alter vz_gm2 acmag=0
alter iz_gm2 acmag=1
alter vz_na acmag=0
alter iz_na acmag=1
alter vz_nk acmag=0
alter iz_nk acmag=1
alter vz_nc acmag=0
alter iz_nc acmag=1
ac dec 20 1e5 3e9
let vA2_g1 = v(g1_rp)
let i2_g1 = -i(vz_g1)
let det_g1 = ac1.vA1_g1*i2_g1 - ac1.i1_g1*vA2_g1
let k_g1 = (-ac1.vB1_g1*i2_g1 + ac1.i1_g1*vA2_g1)/det_g1
let zo_g1 = (-ac1.vA1_g1*vA2_g1 + vA2_g1*ac1.vB1_g1)/det_g1
let zl_g1 = ac1.vA1_g1/ac1.i1_g1
let t_g1 = k_g1*zl_g1/(zl_g1+zo_g1)
let tm_g1 = mag(t_g1)
let tp_g1 = 180 + ph(t_g1)*180/pi
let pm_g1 = -999
meas ac pm_g1 find tp_g1 when tm_g1=1 fall=1
* A return ratio near +-180 deg at 100 kHz is positive feedback, whose margin would read
* 180 to 360 deg; it is taken as no margin.
let low_g1 = ph(t_g1[0])*180/pi
if abs(low_g1) > 150
  let pm_g1 = -999
end
echo "code 0 g1 phase margin $&pm_g1"
echo "code 0 g1 phase at 100 kHz $&low_g1"
if pm_g1 < worst
  let worst = pm_g1
end
let vA2_gd = v(gd_rp)
let i2_gd = -i(vz_gd)
let det_gd = ac1.vA1_gd*i2_gd - ac1.i1_gd*vA2_gd
let k_gd = (-ac1.vB1_gd*i2_gd + ac1.i1_gd*vA2_gd)/det_gd
let zo_gd = (-ac1.vA1_gd*vA2_gd + vA2_gd*ac1.vB1_gd)/det_gd
let zl_gd = ac1.vA1_gd/ac1.i1_gd
let t_gd = k_gd*zl_gd/(zl_gd+zo_gd)
let tm_gd = mag(t_gd)
let tp_gd = 180 + ph(t_gd)*180/pi
let pm_gd = -999
meas ac pm_gd find tp_gd when tm_gd=1 fall=1
let low_gd = ph(t_gd[0])*180/pi
if abs(low_gd) > 150
  let pm_gd = -999
end
echo "code 0 gd phase margin $&pm_gd"
echo "code 0 gd phase at 100 kHz $&low_gd"
if pm_gd < worst
  let worst = pm_gd
end
let vA2_g1b = v(g1b_rp)
let i2_g1b = -i(vz_g1b)
let det_g1b = ac1.vA1_g1b*i2_g1b - ac1.i1_g1b*vA2_g1b
let k_g1b = (-ac1.vB1_g1b*i2_g1b + ac1.i1_g1b*vA2_g1b)/det_g1b
let zo_g1b = (-ac1.vA1_g1b*vA2_g1b + vA2_g1b*ac1.vB1_g1b)/det_g1b
let zl_g1b = ac1.vA1_g1b/ac1.i1_g1b
let t_g1b = k_g1b*zl_g1b/(zl_g1b+zo_g1b)
let tm_g1b = mag(t_g1b)
let tp_g1b = 180 + ph(t_g1b)*180/pi
let pm_g1b = -999
meas ac pm_g1b find tp_g1b when tm_g1b=1 fall=1
let low_g1b = ph(t_g1b[0])*180/pi
if abs(low_g1b) > 150
  let pm_g1b = -999
end
echo "code 0 g1b phase margin $&pm_g1b"
echo "code 0 g1b phase at 100 kHz $&low_g1b"
if pm_g1b < worst
  let worst = pm_g1b
end
let vA2_g2 = v(g2_rp)
let i2_g2 = -i(vz_g2)
let det_g2 = ac1.vA1_g2*i2_g2 - ac1.i1_g2*vA2_g2
let k_g2 = (-ac1.vB1_g2*i2_g2 + ac1.i1_g2*vA2_g2)/det_g2
let zo_g2 = (-ac1.vA1_g2*vA2_g2 + vA2_g2*ac1.vB1_g2)/det_g2
let zl_g2 = ac1.vA1_g2/ac1.i1_g2
let t_g2 = k_g2*zl_g2/(zl_g2+zo_g2)
let tm_g2 = mag(t_g2)
let tp_g2 = 180 + ph(t_g2)*180/pi
let pm_g2 = -999
meas ac pm_g2 find tp_g2 when tm_g2=1 fall=1
let low_g2 = ph(t_g2[0])*180/pi
if abs(low_g2) > 150
  let pm_g2 = -999
end
echo "code 0 g2 phase margin $&pm_g2"
echo "code 0 g2 phase at 100 kHz $&low_g2"
if pm_g2 < worst
  let worst = pm_g2
end
let vA2_gb1 = v(gb1_rp)
let i2_gb1 = -i(vz_gb1)
let det_gb1 = ac1.vA1_gb1*i2_gb1 - ac1.i1_gb1*vA2_gb1
let k_gb1 = (-ac1.vB1_gb1*i2_gb1 + ac1.i1_gb1*vA2_gb1)/det_gb1
let zo_gb1 = (-ac1.vA1_gb1*vA2_gb1 + vA2_gb1*ac1.vB1_gb1)/det_gb1
let zl_gb1 = ac1.vA1_gb1/ac1.i1_gb1
let t_gb1 = k_gb1*zl_gb1/(zl_gb1+zo_gb1)
let tm_gb1 = mag(t_gb1)
let tp_gb1 = 180 + ph(t_gb1)*180/pi
let pm_gb1 = -999
meas ac pm_gb1 find tp_gb1 when tm_gb1=1 fall=1
let low_gb1 = ph(t_gb1[0])*180/pi
if abs(low_gb1) > 150
  let pm_gb1 = -999
end
echo "code 0 gb1 phase margin $&pm_gb1"
echo "code 0 gb1 phase at 100 kHz $&low_gb1"
if pm_gb1 < worst
  let worst = pm_gb1
end
let vA2_gc = v(gc_rp)
let i2_gc = -i(vz_gc)
let det_gc = ac1.vA1_gc*i2_gc - ac1.i1_gc*vA2_gc
let k_gc = (-ac1.vB1_gc*i2_gc + ac1.i1_gc*vA2_gc)/det_gc
let zo_gc = (-ac1.vA1_gc*vA2_gc + vA2_gc*ac1.vB1_gc)/det_gc
let zl_gc = ac1.vA1_gc/ac1.i1_gc
let t_gc = k_gc*zl_gc/(zl_gc+zo_gc)
let tm_gc = mag(t_gc)
let tp_gc = 180 + ph(t_gc)*180/pi
let pm_gc = -999
meas ac pm_gc find tp_gc when tm_gc=1 fall=1
let low_gc = ph(t_gc[0])*180/pi
if abs(low_gc) > 150
  let pm_gc = -999
end
echo "code 0 gc phase margin $&pm_gc"
echo "code 0 gc phase at 100 kHz $&low_gc"
if pm_gc < worst
  let worst = pm_gc
end
let vA2_gm1 = v(gm1_rp)
let i2_gm1 = -i(vz_gm1)
let det_gm1 = ac1.vA1_gm1*i2_gm1 - ac1.i1_gm1*vA2_gm1
let k_gm1 = (-ac1.vB1_gm1*i2_gm1 + ac1.i1_gm1*vA2_gm1)/det_gm1
let zo_gm1 = (-ac1.vA1_gm1*vA2_gm1 + vA2_gm1*ac1.vB1_gm1)/det_gm1
let zl_gm1 = ac1.vA1_gm1/ac1.i1_gm1
let t_gm1 = k_gm1*zl_gm1/(zl_gm1+zo_gm1)
let tm_gm1 = mag(t_gm1)
let tp_gm1 = 180 + ph(t_gm1)*180/pi
let pm_gm1 = -999
meas ac pm_gm1 find tp_gm1 when tm_gm1=1 fall=1
let low_gm1 = ph(t_gm1[0])*180/pi
if abs(low_gm1) > 150
  let pm_gm1 = -999
end
echo "code 0 gm1 phase margin $&pm_gm1"
echo "code 0 gm1 phase at 100 kHz $&low_gm1"
if pm_gm1 < worst
  let worst = pm_gm1
end
let vA2_gm2 = v(gm2_rp)
let i2_gm2 = -i(vz_gm2)
let det_gm2 = ac1.vA1_gm2*i2_gm2 - ac1.i1_gm2*vA2_gm2
let k_gm2 = (-ac1.vB1_gm2*i2_gm2 + ac1.i1_gm2*vA2_gm2)/det_gm2
let zo_gm2 = (-ac1.vA1_gm2*vA2_gm2 + vA2_gm2*ac1.vB1_gm2)/det_gm2
let zl_gm2 = ac1.vA1_gm2/ac1.i1_gm2
let t_gm2 = k_gm2*zl_gm2/(zl_gm2+zo_gm2)
let tm_gm2 = mag(t_gm2)
let tp_gm2 = 180 + ph(t_gm2)*180/pi
let pm_gm2 = -999
meas ac pm_gm2 find tp_gm2 when tm_gm2=1 fall=1
let low_gm2 = ph(t_gm2[0])*180/pi
if abs(low_gm2) > 150
  let pm_gm2 = -999
end
echo "code 0 gm2 phase margin $&pm_gm2"
echo "code 0 gm2 phase at 100 kHz $&low_gm2"
if pm_gm2 < worst
  let worst = pm_gm2
end
let vA2_na = v(nacmg)
let i2_na = -i(vz_na)
let det_na = ac1.vA1_na*i2_na - ac1.i1_na*vA2_na
let k_na = (-ac1.vB1_na*i2_na + ac1.i1_na*vA2_na)/det_na
let zo_na = (-ac1.vA1_na*vA2_na + vA2_na*ac1.vB1_na)/det_na
let zl_na = ac1.vA1_na/ac1.i1_na
let t_na = k_na*zl_na/(zl_na+zo_na)
let tm_na = mag(t_na)
let tp_na = 180 + ph(t_na)*180/pi
let pm_na = -999
meas ac pm_na find tp_na when tm_na=1 fall=1
let low_na = ph(t_na[0])*180/pi
if abs(low_na) > 150
  let pm_na = -999
end
echo "code 0 na phase margin $&pm_na"
echo "code 0 na phase at 100 kHz $&low_na"
if pm_na < worstcm
  let worstcm = pm_na
end
let vA2_nk = v(nkcmg)
let i2_nk = -i(vz_nk)
let det_nk = ac1.vA1_nk*i2_nk - ac1.i1_nk*vA2_nk
let k_nk = (-ac1.vB1_nk*i2_nk + ac1.i1_nk*vA2_nk)/det_nk
let zo_nk = (-ac1.vA1_nk*vA2_nk + vA2_nk*ac1.vB1_nk)/det_nk
let zl_nk = ac1.vA1_nk/ac1.i1_nk
let t_nk = k_nk*zl_nk/(zl_nk+zo_nk)
let tm_nk = mag(t_nk)
let tp_nk = 180 + ph(t_nk)*180/pi
let pm_nk = -999
meas ac pm_nk find tp_nk when tm_nk=1 fall=1
let low_nk = ph(t_nk[0])*180/pi
if abs(low_nk) > 150
  let pm_nk = -999
end
echo "code 0 nk phase margin $&pm_nk"
echo "code 0 nk phase at 100 kHz $&low_nk"
if pm_nk < worstcm
  let worstcm = pm_nk
end
let vA2_nc = v(nccmg)
let i2_nc = -i(vz_nc)
let det_nc = ac1.vA1_nc*i2_nc - ac1.i1_nc*vA2_nc
let k_nc = (-ac1.vB1_nc*i2_nc + ac1.i1_nc*vA2_nc)/det_nc
let zo_nc = (-ac1.vA1_nc*vA2_nc + vA2_nc*ac1.vB1_nc)/det_nc
let zl_nc = ac1.vA1_nc/ac1.i1_nc
let t_nc = k_nc*zl_nc/(zl_nc+zo_nc)
let tm_nc = mag(t_nc)
let tp_nc = 180 + ph(t_nc)*180/pi
let pm_nc = -999
meas ac pm_nc find tp_nc when tm_nc=1 fall=1
let low_nc = ph(t_nc[0])*180/pi
if abs(low_nc) > 150
  let pm_nc = -999
end
echo "code 0 nc phase margin $&pm_nc"
echo "code 0 nc phase at 100 kHz $&low_nc"
if pm_nc < worstcm
  let worstcm = pm_nc
end

* code 31
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
reset
alter vz_g1 acmag=1
alter iz_g1 acmag=0
alter vz_gd acmag=1
alter iz_gd acmag=0
alter vz_g1b acmag=1
alter iz_g1b acmag=0
alter vz_g2 acmag=1
alter iz_g2 acmag=0
alter vz_gb1 acmag=1
alter iz_gb1 acmag=0
alter vz_gc acmag=1
alter iz_gc acmag=0
alter vz_gm1 acmag=1
alter iz_gm1 acmag=0
alter vz_gm2 acmag=1
alter iz_gm2 acmag=0
alter vz_na acmag=1
alter iz_na acmag=0
alter vz_nk acmag=1
alter iz_nk acmag=0
alter vz_nc acmag=1
alter iz_nc acmag=0
ac dec 20 1e5 3e9
let vA1_g1 = v(g1_rp)
let vB1_g1 = v(g1_fp)
let i1_g1 = -i(vz_g1)
let vA1_gd = v(gd_rp)
let vB1_gd = v(gd_fp)
let i1_gd = -i(vz_gd)
let vA1_g1b = v(g1b_rp)
let vB1_g1b = v(g1b_fp)
let i1_g1b = -i(vz_g1b)
let vA1_g2 = v(g2_rp)
let vB1_g2 = v(g2_fp)
let i1_g2 = -i(vz_g2)
let vA1_gb1 = v(gb1_rp)
let vB1_gb1 = v(gb1_fp)
let i1_gb1 = -i(vz_gb1)
let vA1_gc = v(gc_rp)
let vB1_gc = v(gc_fp)
let i1_gc = -i(vz_gc)
let vA1_gm1 = v(gm1_rp)
let vB1_gm1 = v(gm1_fp)
let i1_gm1 = -i(vz_gm1)
let vA1_gm2 = v(gm2_rp)
let vB1_gm2 = v(gm2_fp)
let i1_gm2 = -i(vz_gm2)
let vA1_na = v(nacmg)
let vB1_na = v(nactl)
let i1_na = -i(vz_na)
let vA1_nk = v(nkcmg)
let vB1_nk = v(nkctl)
let i1_nk = -i(vz_nk)
let vA1_nc = v(nccmg)
let vB1_nc = v(ncctl)
let i1_nc = -i(vz_nc)
alter vz_g1 acmag=0
alter iz_g1 acmag=1
alter vz_gd acmag=0
alter iz_gd acmag=1
alter vz_g1b acmag=0
alter iz_g1b acmag=1
alter vz_g2 acmag=0
alter iz_g2 acmag=1
alter vz_gb1 acmag=0
alter iz_gb1 acmag=1
alter vz_gc acmag=0
alter iz_gc acmag=1
alter vz_gm1 acmag=0
alter iz_gm1 acmag=1
alter vz_gm2 acmag=0
alter iz_gm2 acmag=1
alter vz_na acmag=0
alter iz_na acmag=1
alter vz_nk acmag=0
alter iz_nk acmag=1
alter vz_nc acmag=0
alter iz_nc acmag=1
ac dec 20 1e5 3e9
let vA2_g1 = v(g1_rp)
let i2_g1 = -i(vz_g1)
let det_g1 = ac3.vA1_g1*i2_g1 - ac3.i1_g1*vA2_g1
let k_g1 = (-ac3.vB1_g1*i2_g1 + ac3.i1_g1*vA2_g1)/det_g1
let zo_g1 = (-ac3.vA1_g1*vA2_g1 + vA2_g1*ac3.vB1_g1)/det_g1
let zl_g1 = ac3.vA1_g1/ac3.i1_g1
let t_g1 = k_g1*zl_g1/(zl_g1+zo_g1)
let tm_g1 = mag(t_g1)
let tp_g1 = 180 + ph(t_g1)*180/pi
let pm_g1 = -999
meas ac pm_g1 find tp_g1 when tm_g1=1 fall=1
let low_g1 = ph(t_g1[0])*180/pi
if abs(low_g1) > 150
  let pm_g1 = -999
end
echo "code 31 g1 phase margin $&pm_g1"
echo "code 31 g1 phase at 100 kHz $&low_g1"
if pm_g1 < worst
  let worst = pm_g1
end
let vA2_gd = v(gd_rp)
let i2_gd = -i(vz_gd)
let det_gd = ac3.vA1_gd*i2_gd - ac3.i1_gd*vA2_gd
let k_gd = (-ac3.vB1_gd*i2_gd + ac3.i1_gd*vA2_gd)/det_gd
let zo_gd = (-ac3.vA1_gd*vA2_gd + vA2_gd*ac3.vB1_gd)/det_gd
let zl_gd = ac3.vA1_gd/ac3.i1_gd
let t_gd = k_gd*zl_gd/(zl_gd+zo_gd)
let tm_gd = mag(t_gd)
let tp_gd = 180 + ph(t_gd)*180/pi
let pm_gd = -999
meas ac pm_gd find tp_gd when tm_gd=1 fall=1
let low_gd = ph(t_gd[0])*180/pi
if abs(low_gd) > 150
  let pm_gd = -999
end
echo "code 31 gd phase margin $&pm_gd"
echo "code 31 gd phase at 100 kHz $&low_gd"
if pm_gd < worst
  let worst = pm_gd
end
let vA2_g1b = v(g1b_rp)
let i2_g1b = -i(vz_g1b)
let det_g1b = ac3.vA1_g1b*i2_g1b - ac3.i1_g1b*vA2_g1b
let k_g1b = (-ac3.vB1_g1b*i2_g1b + ac3.i1_g1b*vA2_g1b)/det_g1b
let zo_g1b = (-ac3.vA1_g1b*vA2_g1b + vA2_g1b*ac3.vB1_g1b)/det_g1b
let zl_g1b = ac3.vA1_g1b/ac3.i1_g1b
let t_g1b = k_g1b*zl_g1b/(zl_g1b+zo_g1b)
let tm_g1b = mag(t_g1b)
let tp_g1b = 180 + ph(t_g1b)*180/pi
let pm_g1b = -999
meas ac pm_g1b find tp_g1b when tm_g1b=1 fall=1
let low_g1b = ph(t_g1b[0])*180/pi
if abs(low_g1b) > 150
  let pm_g1b = -999
end
echo "code 31 g1b phase margin $&pm_g1b"
echo "code 31 g1b phase at 100 kHz $&low_g1b"
if pm_g1b < worst
  let worst = pm_g1b
end
let vA2_g2 = v(g2_rp)
let i2_g2 = -i(vz_g2)
let det_g2 = ac3.vA1_g2*i2_g2 - ac3.i1_g2*vA2_g2
let k_g2 = (-ac3.vB1_g2*i2_g2 + ac3.i1_g2*vA2_g2)/det_g2
let zo_g2 = (-ac3.vA1_g2*vA2_g2 + vA2_g2*ac3.vB1_g2)/det_g2
let zl_g2 = ac3.vA1_g2/ac3.i1_g2
let t_g2 = k_g2*zl_g2/(zl_g2+zo_g2)
let tm_g2 = mag(t_g2)
let tp_g2 = 180 + ph(t_g2)*180/pi
let pm_g2 = -999
meas ac pm_g2 find tp_g2 when tm_g2=1 fall=1
let low_g2 = ph(t_g2[0])*180/pi
if abs(low_g2) > 150
  let pm_g2 = -999
end
echo "code 31 g2 phase margin $&pm_g2"
echo "code 31 g2 phase at 100 kHz $&low_g2"
if pm_g2 < worst
  let worst = pm_g2
end
let vA2_gb1 = v(gb1_rp)
let i2_gb1 = -i(vz_gb1)
let det_gb1 = ac3.vA1_gb1*i2_gb1 - ac3.i1_gb1*vA2_gb1
let k_gb1 = (-ac3.vB1_gb1*i2_gb1 + ac3.i1_gb1*vA2_gb1)/det_gb1
let zo_gb1 = (-ac3.vA1_gb1*vA2_gb1 + vA2_gb1*ac3.vB1_gb1)/det_gb1
let zl_gb1 = ac3.vA1_gb1/ac3.i1_gb1
let t_gb1 = k_gb1*zl_gb1/(zl_gb1+zo_gb1)
let tm_gb1 = mag(t_gb1)
let tp_gb1 = 180 + ph(t_gb1)*180/pi
let pm_gb1 = -999
meas ac pm_gb1 find tp_gb1 when tm_gb1=1 fall=1
let low_gb1 = ph(t_gb1[0])*180/pi
if abs(low_gb1) > 150
  let pm_gb1 = -999
end
echo "code 31 gb1 phase margin $&pm_gb1"
echo "code 31 gb1 phase at 100 kHz $&low_gb1"
if pm_gb1 < worst
  let worst = pm_gb1
end
let vA2_gc = v(gc_rp)
let i2_gc = -i(vz_gc)
let det_gc = ac3.vA1_gc*i2_gc - ac3.i1_gc*vA2_gc
let k_gc = (-ac3.vB1_gc*i2_gc + ac3.i1_gc*vA2_gc)/det_gc
let zo_gc = (-ac3.vA1_gc*vA2_gc + vA2_gc*ac3.vB1_gc)/det_gc
let zl_gc = ac3.vA1_gc/ac3.i1_gc
let t_gc = k_gc*zl_gc/(zl_gc+zo_gc)
let tm_gc = mag(t_gc)
let tp_gc = 180 + ph(t_gc)*180/pi
let pm_gc = -999
meas ac pm_gc find tp_gc when tm_gc=1 fall=1
let low_gc = ph(t_gc[0])*180/pi
if abs(low_gc) > 150
  let pm_gc = -999
end
echo "code 31 gc phase margin $&pm_gc"
echo "code 31 gc phase at 100 kHz $&low_gc"
if pm_gc < worst
  let worst = pm_gc
end
let vA2_gm1 = v(gm1_rp)
let i2_gm1 = -i(vz_gm1)
let det_gm1 = ac3.vA1_gm1*i2_gm1 - ac3.i1_gm1*vA2_gm1
let k_gm1 = (-ac3.vB1_gm1*i2_gm1 + ac3.i1_gm1*vA2_gm1)/det_gm1
let zo_gm1 = (-ac3.vA1_gm1*vA2_gm1 + vA2_gm1*ac3.vB1_gm1)/det_gm1
let zl_gm1 = ac3.vA1_gm1/ac3.i1_gm1
let t_gm1 = k_gm1*zl_gm1/(zl_gm1+zo_gm1)
let tm_gm1 = mag(t_gm1)
let tp_gm1 = 180 + ph(t_gm1)*180/pi
let pm_gm1 = -999
meas ac pm_gm1 find tp_gm1 when tm_gm1=1 fall=1
let low_gm1 = ph(t_gm1[0])*180/pi
if abs(low_gm1) > 150
  let pm_gm1 = -999
end
echo "code 31 gm1 phase margin $&pm_gm1"
echo "code 31 gm1 phase at 100 kHz $&low_gm1"
if pm_gm1 < worst
  let worst = pm_gm1
end
let vA2_gm2 = v(gm2_rp)
let i2_gm2 = -i(vz_gm2)
let det_gm2 = ac3.vA1_gm2*i2_gm2 - ac3.i1_gm2*vA2_gm2
let k_gm2 = (-ac3.vB1_gm2*i2_gm2 + ac3.i1_gm2*vA2_gm2)/det_gm2
let zo_gm2 = (-ac3.vA1_gm2*vA2_gm2 + vA2_gm2*ac3.vB1_gm2)/det_gm2
let zl_gm2 = ac3.vA1_gm2/ac3.i1_gm2
let t_gm2 = k_gm2*zl_gm2/(zl_gm2+zo_gm2)
let tm_gm2 = mag(t_gm2)
let tp_gm2 = 180 + ph(t_gm2)*180/pi
let pm_gm2 = -999
meas ac pm_gm2 find tp_gm2 when tm_gm2=1 fall=1
let low_gm2 = ph(t_gm2[0])*180/pi
if abs(low_gm2) > 150
  let pm_gm2 = -999
end
echo "code 31 gm2 phase margin $&pm_gm2"
echo "code 31 gm2 phase at 100 kHz $&low_gm2"
if pm_gm2 < worst
  let worst = pm_gm2
end
let vA2_na = v(nacmg)
let i2_na = -i(vz_na)
let det_na = ac3.vA1_na*i2_na - ac3.i1_na*vA2_na
let k_na = (-ac3.vB1_na*i2_na + ac3.i1_na*vA2_na)/det_na
let zo_na = (-ac3.vA1_na*vA2_na + vA2_na*ac3.vB1_na)/det_na
let zl_na = ac3.vA1_na/ac3.i1_na
let t_na = k_na*zl_na/(zl_na+zo_na)
let tm_na = mag(t_na)
let tp_na = 180 + ph(t_na)*180/pi
let pm_na = -999
meas ac pm_na find tp_na when tm_na=1 fall=1
let low_na = ph(t_na[0])*180/pi
if abs(low_na) > 150
  let pm_na = -999
end
echo "code 31 na phase margin $&pm_na"
echo "code 31 na phase at 100 kHz $&low_na"
if pm_na < worstcm
  let worstcm = pm_na
end
let vA2_nk = v(nkcmg)
let i2_nk = -i(vz_nk)
let det_nk = ac3.vA1_nk*i2_nk - ac3.i1_nk*vA2_nk
let k_nk = (-ac3.vB1_nk*i2_nk + ac3.i1_nk*vA2_nk)/det_nk
let zo_nk = (-ac3.vA1_nk*vA2_nk + vA2_nk*ac3.vB1_nk)/det_nk
let zl_nk = ac3.vA1_nk/ac3.i1_nk
let t_nk = k_nk*zl_nk/(zl_nk+zo_nk)
let tm_nk = mag(t_nk)
let tp_nk = 180 + ph(t_nk)*180/pi
let pm_nk = -999
meas ac pm_nk find tp_nk when tm_nk=1 fall=1
let low_nk = ph(t_nk[0])*180/pi
if abs(low_nk) > 150
  let pm_nk = -999
end
echo "code 31 nk phase margin $&pm_nk"
echo "code 31 nk phase at 100 kHz $&low_nk"
if pm_nk < worstcm
  let worstcm = pm_nk
end
let vA2_nc = v(nccmg)
let i2_nc = -i(vz_nc)
let det_nc = ac3.vA1_nc*i2_nc - ac3.i1_nc*vA2_nc
let k_nc = (-ac3.vB1_nc*i2_nc + ac3.i1_nc*vA2_nc)/det_nc
let zo_nc = (-ac3.vA1_nc*vA2_nc + vA2_nc*ac3.vB1_nc)/det_nc
let zl_nc = ac3.vA1_nc/ac3.i1_nc
let t_nc = k_nc*zl_nc/(zl_nc+zo_nc)
let tm_nc = mag(t_nc)
let tp_nc = 180 + ph(t_nc)*180/pi
let pm_nc = -999
meas ac pm_nc find tp_nc when tm_nc=1 fall=1
let low_nc = ph(t_nc[0])*180/pi
if abs(low_nc) > 150
  let pm_nc = -999
end
echo "code 31 nc phase margin $&pm_nc"
echo "code 31 nc phase at 100 kHz $&low_nc"
if pm_nc < worstcm
  let worstcm = pm_nc
end
echo "gm_phase_margin_deg = $&worst"
echo "cmfb_phase_margin_deg = $&worstcm"
.endc
.end
