v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage1  (typed by xschem/draw.py from stage1.list)} -360 -260 0 0 0.6 0.6 {}
C {iopin.sym} -360 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -360 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -360 80 0 0 {name=p3 lab=nbias}
C {ipin.sym} -360 120 0 0 {name=p4 lab=pbias}
C {ipin.sym} -360 160 0 0 {name=p5 lab=inp}
C {iopin.sym} -360 200 0 0 {name=p6 lab=ref}
C {opin.sym} -360 240 0 0 {name=p7 lab=out1}
C {ipin.sym} -360 280 0 0 {name=p8 lab=fb1}
C {iopin.sym} -360 320 0 0 {name=p9 lab=a}
C {iopin.sym} -360 360 0 0 {name=p10 lab=b}
T {MT} 1010 -50 0 0 0.26 0.26 {}
T {80u/2u ng=4} 1010 -34 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 0 0 0 {name=MT w=80u l=2u ng=4 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1120 30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} 1080 0 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 1120 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 1120 0 0 1 {name=l4 lab=vdd}
T {eight bias units, 40 uA,
drawn as four 20 um
fingers} 1060 52 0 0 0.22 0.22 {}
T {MP1} 1110 150 0 0 0.26 0.26 {}
T {500u/1u ng=20} 1110 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MP1 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1220 230 0 1 {name=l5 lab=b}
C {lab_pin.sym} 1180 200 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 1220 170 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 1220 200 0 1 {name=l8 lab=tail}
T {one eighth of 4000 um2 for
1/f noise, weak inversion} 1160 252 0 0 0.22 0.22 {}
T {MP2} 1310 150 0 0 0.26 0.26 {}
T {500u/1u ng=20} 1310 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 200 0 0 {name=MP2 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1420 230 0 1 {name=l9 lab=b}
C {lab_pin.sym} 1380 200 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 1420 170 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 1420 200 0 1 {name=l12 lab=tail}
T {one eighth of 4000 um2 for
1/f noise, weak inversion} 1360 252 0 0 0.22 0.22 {}
T {MP3} 1510 150 0 0 0.26 0.26 {}
T {500u/1u ng=20} 1510 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 200 0 0 {name=MP3 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1620 230 0 1 {name=l13 lab=b}
C {lab_pin.sym} 1580 200 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 1620 170 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 1620 200 0 1 {name=l16 lab=tail}
T {one eighth of 4000 um2 for
1/f noise, weak inversion} 1560 252 0 0 0.22 0.22 {}
T {MP4} 1710 150 0 0 0.26 0.26 {}
T {500u/1u ng=20} 1710 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 200 0 0 {name=MP4 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1820 230 0 1 {name=l17 lab=b}
C {lab_pin.sym} 1780 200 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 1820 170 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 1820 200 0 1 {name=l20 lab=tail}
T {one eighth of 4000 um2 for
1/f noise, weak inversion} 1760 252 0 0 0.22 0.22 {}
T {MP5} 1110 350 0 0 0.26 0.26 {}
T {500u/1u ng=20} 1110 366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=MP5 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1220 430 0 1 {name=l21 lab=b}
C {lab_pin.sym} 1180 400 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 1220 370 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 1220 400 0 1 {name=l24 lab=tail}
T {one eighth of 4000 um2 for
1/f noise, weak inversion} 1160 452 0 0 0.22 0.22 {}
T {MP6} 1310 350 0 0 0.26 0.26 {}
T {500u/1u ng=20} 1310 366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 400 0 0 {name=MP6 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1420 430 0 1 {name=l25 lab=b}
C {lab_pin.sym} 1380 400 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 1420 370 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 1420 400 0 1 {name=l28 lab=tail}
T {one eighth of 4000 um2 for
1/f noise, weak inversion} 1360 452 0 0 0.22 0.22 {}
T {MP7} 1510 350 0 0 0.26 0.26 {}
T {500u/1u ng=20} 1510 366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 400 0 0 {name=MP7 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1620 430 0 1 {name=l29 lab=b}
C {lab_pin.sym} 1580 400 0 0 {name=l30 lab=inp}
C {lab_pin.sym} 1620 370 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 1620 400 0 1 {name=l32 lab=tail}
T {one eighth of 4000 um2 for
1/f noise, weak inversion} 1560 452 0 0 0.22 0.22 {}
T {MP8} 1710 350 0 0 0.26 0.26 {}
T {500u/1u ng=20} 1710 366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 400 0 0 {name=MP8 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1820 430 0 1 {name=l33 lab=b}
C {lab_pin.sym} 1780 400 0 0 {name=l34 lab=inp}
C {lab_pin.sym} 1820 370 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 1820 400 0 1 {name=l36 lab=tail}
T {one eighth of 4000 um2 for
1/f noise, weak inversion} 1760 452 0 0 0.22 0.22 {}
T {MM1} 310 150 0 0 0.26 0.26 {}
T {500u/1u ng=20} 310 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=MM1 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 420 230 0 1 {name=l37 lab=a}
C {lab_pin.sym} 380 200 0 0 {name=l38 lab=inn}
C {lab_pin.sym} 420 170 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 420 200 0 1 {name=l40 lab=tail}
T {matched to MP1, common
centroid} 360 252 0 0 0.22 0.22 {}
T {MM2} 510 150 0 0 0.26 0.26 {}
T {500u/1u ng=20} 510 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MM2 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 620 230 0 1 {name=l41 lab=a}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=inn}
C {lab_pin.sym} 620 170 0 1 {name=l43 lab=tail}
C {lab_pin.sym} 620 200 0 1 {name=l44 lab=tail}
T {matched to MP2, common
centroid} 560 252 0 0 0.22 0.22 {}
T {MM3} 710 150 0 0 0.26 0.26 {}
T {500u/1u ng=20} 710 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=MM3 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 820 230 0 1 {name=l45 lab=a}
C {lab_pin.sym} 780 200 0 0 {name=l46 lab=inn}
C {lab_pin.sym} 820 170 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 820 200 0 1 {name=l48 lab=tail}
T {matched to MP3, common
centroid} 760 252 0 0 0.22 0.22 {}
T {MM4} 910 150 0 0 0.26 0.26 {}
T {500u/1u ng=20} 910 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 200 0 0 {name=MM4 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1020 230 0 1 {name=l49 lab=a}
C {lab_pin.sym} 980 200 0 0 {name=l50 lab=inn}
C {lab_pin.sym} 1020 170 0 1 {name=l51 lab=tail}
C {lab_pin.sym} 1020 200 0 1 {name=l52 lab=tail}
T {matched to MP4, common
centroid} 960 252 0 0 0.22 0.22 {}
T {MM5} 310 350 0 0 0.26 0.26 {}
T {500u/1u ng=20} 310 366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=MM5 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 420 430 0 1 {name=l53 lab=a}
C {lab_pin.sym} 380 400 0 0 {name=l54 lab=inn}
C {lab_pin.sym} 420 370 0 1 {name=l55 lab=tail}
C {lab_pin.sym} 420 400 0 1 {name=l56 lab=tail}
T {matched to MP5, common
centroid} 360 452 0 0 0.22 0.22 {}
T {MM6} 510 350 0 0 0.26 0.26 {}
T {500u/1u ng=20} 510 366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=MM6 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 620 430 0 1 {name=l57 lab=a}
C {lab_pin.sym} 580 400 0 0 {name=l58 lab=inn}
C {lab_pin.sym} 620 370 0 1 {name=l59 lab=tail}
C {lab_pin.sym} 620 400 0 1 {name=l60 lab=tail}
T {matched to MP6, common
centroid} 560 452 0 0 0.22 0.22 {}
T {MM7} 710 350 0 0 0.26 0.26 {}
T {500u/1u ng=20} 710 366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=MM7 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 820 430 0 1 {name=l61 lab=a}
C {lab_pin.sym} 780 400 0 0 {name=l62 lab=inn}
C {lab_pin.sym} 820 370 0 1 {name=l63 lab=tail}
C {lab_pin.sym} 820 400 0 1 {name=l64 lab=tail}
T {matched to MP7, common
centroid} 760 452 0 0 0.22 0.22 {}
T {MM8} 910 350 0 0 0.26 0.26 {}
T {500u/1u ng=20} 910 366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 400 0 0 {name=MM8 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1020 430 0 1 {name=l65 lab=a}
C {lab_pin.sym} 980 400 0 0 {name=l66 lab=inn}
C {lab_pin.sym} 1020 370 0 1 {name=l67 lab=tail}
C {lab_pin.sym} 1020 400 0 1 {name=l68 lab=tail}
T {matched to MP8, common
centroid} 960 452 0 0 0.22 0.22 {}
T {MDA1} 510 1150 0 0 0.26 0.26 {}
T {20u/8u ng=1} 510 1166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1200 0 0 {name=MDA1 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 620 1170 0 1 {name=l69 lab=a}
C {lab_pin.sym} 580 1200 0 0 {name=l70 lab=a}
C {lab_pin.sym} 620 1230 0 1 {name=l71 lab=sa}
C {lab_pin.sym} 620 1200 0 1 {name=l72 lab=vss}
T {half the diode, long for
matching} 560 1252 0 0 0.22 0.22 {}
T {MDA2} 710 1150 0 0 0.26 0.26 {}
T {20u/8u ng=1} 710 1166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1200 0 0 {name=MDA2 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 820 1170 0 1 {name=l73 lab=a}
C {lab_pin.sym} 780 1200 0 0 {name=l74 lab=a}
C {lab_pin.sym} 820 1230 0 1 {name=l75 lab=sa}
C {lab_pin.sym} 820 1200 0 1 {name=l76 lab=vss}
T {half the diode, long for
matching} 760 1252 0 0 0.22 0.22 {}
T {MDB1} 1310 1150 0 0 0.26 0.26 {}
T {20u/8u ng=1} 1310 1166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1200 0 0 {name=MDB1 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1420 1170 0 1 {name=l77 lab=b}
C {lab_pin.sym} 1380 1200 0 0 {name=l78 lab=b}
C {lab_pin.sym} 1420 1230 0 1 {name=l79 lab=sb}
C {lab_pin.sym} 1420 1200 0 1 {name=l80 lab=vss}
T {half the diode, long for
matching} 1360 1252 0 0 0.22 0.22 {}
T {MDB2} 1510 1150 0 0 0.26 0.26 {}
T {20u/8u ng=1} 1510 1166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1200 0 0 {name=MDB2 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1620 1170 0 1 {name=l81 lab=b}
C {lab_pin.sym} 1580 1200 0 0 {name=l82 lab=b}
C {lab_pin.sym} 1620 1230 0 1 {name=l83 lab=sb}
C {lab_pin.sym} 1620 1200 0 1 {name=l84 lab=vss}
T {half the diode, long for
matching} 1560 1252 0 0 0.22 0.22 {}
T {MOA1} 1910 950 0 0 0.26 0.26 {}
T {20u/8u ng=1} 1910 966 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1000 0 0 {name=MOA1 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2020 970 0 1 {name=l85 lab=ca}
C {lab_pin.sym} 1980 1000 0 0 {name=l86 lab=a}
C {lab_pin.sym} 2020 1030 0 1 {name=l87 lab=soa}
C {lab_pin.sym} 2020 1000 0 1 {name=l88 lab=vss}
T {one of six units, B = 3} 1960 1052 0 0 0.22 0.22 {}
T {MOA2} 2110 950 0 0 0.26 0.26 {}
T {20u/8u ng=1} 2110 966 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1000 0 0 {name=MOA2 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2220 970 0 1 {name=l89 lab=ca}
C {lab_pin.sym} 2180 1000 0 0 {name=l90 lab=a}
C {lab_pin.sym} 2220 1030 0 1 {name=l91 lab=soa}
C {lab_pin.sym} 2220 1000 0 1 {name=l92 lab=vss}
T {one of six units, B = 3} 2160 1052 0 0 0.22 0.22 {}
T {MOA3} 2310 950 0 0 0.26 0.26 {}
T {20u/8u ng=1} 2310 966 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1000 0 0 {name=MOA3 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2420 970 0 1 {name=l93 lab=ca}
C {lab_pin.sym} 2380 1000 0 0 {name=l94 lab=a}
C {lab_pin.sym} 2420 1030 0 1 {name=l95 lab=soa}
C {lab_pin.sym} 2420 1000 0 1 {name=l96 lab=vss}
T {one of six units, B = 3} 2360 1052 0 0 0.22 0.22 {}
T {MOA4} 1910 1150 0 0 0.26 0.26 {}
T {20u/8u ng=1} 1910 1166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1200 0 0 {name=MOA4 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2020 1170 0 1 {name=l97 lab=ca}
C {lab_pin.sym} 1980 1200 0 0 {name=l98 lab=a}
C {lab_pin.sym} 2020 1230 0 1 {name=l99 lab=soa}
C {lab_pin.sym} 2020 1200 0 1 {name=l100 lab=vss}
T {one of six units, B = 3} 1960 1252 0 0 0.22 0.22 {}
T {MOA5} 2110 1150 0 0 0.26 0.26 {}
T {20u/8u ng=1} 2110 1166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1200 0 0 {name=MOA5 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2220 1170 0 1 {name=l101 lab=ca}
C {lab_pin.sym} 2180 1200 0 0 {name=l102 lab=a}
C {lab_pin.sym} 2220 1230 0 1 {name=l103 lab=soa}
C {lab_pin.sym} 2220 1200 0 1 {name=l104 lab=vss}
T {one of six units, B = 3} 2160 1252 0 0 0.22 0.22 {}
T {MOA6} 2310 1150 0 0 0.26 0.26 {}
T {20u/8u ng=1} 2310 1166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1200 0 0 {name=MOA6 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2420 1170 0 1 {name=l105 lab=ca}
C {lab_pin.sym} 2380 1200 0 0 {name=l106 lab=a}
C {lab_pin.sym} 2420 1230 0 1 {name=l107 lab=soa}
C {lab_pin.sym} 2420 1200 0 1 {name=l108 lab=vss}
T {one of six units, B = 3} 2360 1252 0 0 0.22 0.22 {}
T {MOB1} 2510 950 0 0 0.26 0.26 {}
T {20u/8u ng=1} 2510 966 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1000 0 0 {name=MOB1 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2620 970 0 1 {name=l109 lab=cb}
C {lab_pin.sym} 2580 1000 0 0 {name=l110 lab=b}
C {lab_pin.sym} 2620 1030 0 1 {name=l111 lab=sob}
C {lab_pin.sym} 2620 1000 0 1 {name=l112 lab=vss}
T {one of six units, B = 3} 2560 1052 0 0 0.22 0.22 {}
T {MOB2} 2710 950 0 0 0.26 0.26 {}
T {20u/8u ng=1} 2710 966 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1000 0 0 {name=MOB2 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2820 970 0 1 {name=l113 lab=cb}
C {lab_pin.sym} 2780 1000 0 0 {name=l114 lab=b}
C {lab_pin.sym} 2820 1030 0 1 {name=l115 lab=sob}
C {lab_pin.sym} 2820 1000 0 1 {name=l116 lab=vss}
T {one of six units, B = 3} 2760 1052 0 0 0.22 0.22 {}
T {MOB3} 2910 950 0 0 0.26 0.26 {}
T {20u/8u ng=1} 2910 966 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1000 0 0 {name=MOB3 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 3020 970 0 1 {name=l117 lab=cb}
C {lab_pin.sym} 2980 1000 0 0 {name=l118 lab=b}
C {lab_pin.sym} 3020 1030 0 1 {name=l119 lab=sob}
C {lab_pin.sym} 3020 1000 0 1 {name=l120 lab=vss}
T {one of six units, B = 3} 2960 1052 0 0 0.22 0.22 {}
T {MOB4} 2510 1150 0 0 0.26 0.26 {}
T {20u/8u ng=1} 2510 1166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1200 0 0 {name=MOB4 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2620 1170 0 1 {name=l121 lab=cb}
C {lab_pin.sym} 2580 1200 0 0 {name=l122 lab=b}
C {lab_pin.sym} 2620 1230 0 1 {name=l123 lab=sob}
C {lab_pin.sym} 2620 1200 0 1 {name=l124 lab=vss}
T {one of six units, B = 3} 2560 1252 0 0 0.22 0.22 {}
T {MOB5} 2710 1150 0 0 0.26 0.26 {}
T {20u/8u ng=1} 2710 1166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1200 0 0 {name=MOB5 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2820 1170 0 1 {name=l125 lab=cb}
C {lab_pin.sym} 2780 1200 0 0 {name=l126 lab=b}
C {lab_pin.sym} 2820 1230 0 1 {name=l127 lab=sob}
C {lab_pin.sym} 2820 1200 0 1 {name=l128 lab=vss}
T {one of six units, B = 3} 2760 1252 0 0 0.22 0.22 {}
T {MOB6} 2910 1150 0 0 0.26 0.26 {}
T {20u/8u ng=1} 2910 1166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1200 0 0 {name=MOB6 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 3020 1170 0 1 {name=l129 lab=cb}
C {lab_pin.sym} 2980 1200 0 0 {name=l130 lab=b}
C {lab_pin.sym} 3020 1230 0 1 {name=l131 lab=sob}
C {lab_pin.sym} 3020 1200 0 1 {name=l132 lab=vss}
T {one of six units, B = 3} 2960 1252 0 0 0.22 0.22 {}
T {MCA} 2110 750 0 0 0.26 0.26 {}
T {240u/1u ng=12} 2110 766 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 800 0 0 {name=MCA w=240u l=1u ng=12 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2220 770 0 1 {name=l133 lab=x}
C {lab_pin.sym} 2180 800 0 0 {name=l134 lab=ncas}
C {lab_pin.sym} 2220 830 0 1 {name=l135 lab=ca}
C {lab_pin.sym} 2220 800 0 1 {name=l136 lab=vss}
T {cascode, 60 uA} 2160 852 0 0 0.22 0.22 {}
T {MCB} 2710 750 0 0 0.26 0.26 {}
T {240u/1u ng=12} 2710 766 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 800 0 0 {name=MCB w=240u l=1u ng=12 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2820 770 0 1 {name=l137 lab=out1}
C {lab_pin.sym} 2780 800 0 0 {name=l138 lab=ncas}
C {lab_pin.sym} 2820 830 0 1 {name=l139 lab=cb}
C {lab_pin.sym} 2820 800 0 1 {name=l140 lab=vss}
T {cascode, 60 uA} 2760 852 0 0 0.22 0.22 {}
T {MPX1} 1910 150 0 0 0.26 0.26 {}
T {20u/6u ng=1} 1910 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 200 0 0 {name=MPX1 w=20u l=6u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2020 230 0 1 {name=l141 lab=px}
C {lab_pin.sym} 1980 200 0 0 {name=l142 lab=x}
C {lab_pin.sym} 2020 170 0 1 {name=l143 lab=spx}
C {lab_pin.sym} 2020 200 0 1 {name=l144 lab=vdd}
T {one of six units, low
overdrive for swing} 1960 252 0 0 0.22 0.22 {}
T {MPX2} 2110 150 0 0 0.26 0.26 {}
T {20u/6u ng=1} 2110 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 200 0 0 {name=MPX2 w=20u l=6u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2220 230 0 1 {name=l145 lab=px}
C {lab_pin.sym} 2180 200 0 0 {name=l146 lab=x}
C {lab_pin.sym} 2220 170 0 1 {name=l147 lab=spx}
C {lab_pin.sym} 2220 200 0 1 {name=l148 lab=vdd}
T {one of six units, low
overdrive for swing} 2160 252 0 0 0.22 0.22 {}
T {MPX3} 2310 150 0 0 0.26 0.26 {}
T {20u/6u ng=1} 2310 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 200 0 0 {name=MPX3 w=20u l=6u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2420 230 0 1 {name=l149 lab=px}
C {lab_pin.sym} 2380 200 0 0 {name=l150 lab=x}
C {lab_pin.sym} 2420 170 0 1 {name=l151 lab=spx}
C {lab_pin.sym} 2420 200 0 1 {name=l152 lab=vdd}
T {one of six units, low
overdrive for swing} 2360 252 0 0 0.22 0.22 {}
T {MPX4} 1910 350 0 0 0.26 0.26 {}
T {20u/6u ng=1} 1910 366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 400 0 0 {name=MPX4 w=20u l=6u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2020 430 0 1 {name=l153 lab=px}
C {lab_pin.sym} 1980 400 0 0 {name=l154 lab=x}
C {lab_pin.sym} 2020 370 0 1 {name=l155 lab=spx}
C {lab_pin.sym} 2020 400 0 1 {name=l156 lab=vdd}
T {one of six units, low
overdrive for swing} 1960 452 0 0 0.22 0.22 {}
T {MPX5} 2110 350 0 0 0.26 0.26 {}
T {20u/6u ng=1} 2110 366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 400 0 0 {name=MPX5 w=20u l=6u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2220 430 0 1 {name=l157 lab=px}
C {lab_pin.sym} 2180 400 0 0 {name=l158 lab=x}
C {lab_pin.sym} 2220 370 0 1 {name=l159 lab=spx}
C {lab_pin.sym} 2220 400 0 1 {name=l160 lab=vdd}
T {one of six units, low
overdrive for swing} 2160 452 0 0 0.22 0.22 {}
T {MPX6} 2310 350 0 0 0.26 0.26 {}
T {20u/6u ng=1} 2310 366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 400 0 0 {name=MPX6 w=20u l=6u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2420 430 0 1 {name=l161 lab=px}
C {lab_pin.sym} 2380 400 0 0 {name=l162 lab=x}
C {lab_pin.sym} 2420 370 0 1 {name=l163 lab=spx}
C {lab_pin.sym} 2420 400 0 1 {name=l164 lab=vdd}
T {one of six units, low
overdrive for swing} 2360 452 0 0 0.22 0.22 {}
T {MPO1} 2510 150 0 0 0.26 0.26 {}
T {20u/6u ng=1} 2510 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 200 0 0 {name=MPO1 w=20u l=6u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2620 230 0 1 {name=l165 lab=po}
C {lab_pin.sym} 2580 200 0 0 {name=l166 lab=x}
C {lab_pin.sym} 2620 170 0 1 {name=l167 lab=spo}
C {lab_pin.sym} 2620 200 0 1 {name=l168 lab=vdd}
T {matched to MPX1} 2560 252 0 0 0.22 0.22 {}
T {MPO2} 2710 150 0 0 0.26 0.26 {}
T {20u/6u ng=1} 2710 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 200 0 0 {name=MPO2 w=20u l=6u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2820 230 0 1 {name=l169 lab=po}
C {lab_pin.sym} 2780 200 0 0 {name=l170 lab=x}
C {lab_pin.sym} 2820 170 0 1 {name=l171 lab=spo}
C {lab_pin.sym} 2820 200 0 1 {name=l172 lab=vdd}
T {matched to MPX2} 2760 252 0 0 0.22 0.22 {}
T {MPO3} 2910 150 0 0 0.26 0.26 {}
T {20u/6u ng=1} 2910 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 200 0 0 {name=MPO3 w=20u l=6u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 3020 230 0 1 {name=l173 lab=po}
C {lab_pin.sym} 2980 200 0 0 {name=l174 lab=x}
C {lab_pin.sym} 3020 170 0 1 {name=l175 lab=spo}
C {lab_pin.sym} 3020 200 0 1 {name=l176 lab=vdd}
T {matched to MPX3} 2960 252 0 0 0.22 0.22 {}
T {MPO4} 2510 350 0 0 0.26 0.26 {}
T {20u/6u ng=1} 2510 366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 400 0 0 {name=MPO4 w=20u l=6u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2620 430 0 1 {name=l177 lab=po}
C {lab_pin.sym} 2580 400 0 0 {name=l178 lab=x}
C {lab_pin.sym} 2620 370 0 1 {name=l179 lab=spo}
C {lab_pin.sym} 2620 400 0 1 {name=l180 lab=vdd}
T {matched to MPX4} 2560 452 0 0 0.22 0.22 {}
T {MPO5} 2710 350 0 0 0.26 0.26 {}
T {20u/6u ng=1} 2710 366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 400 0 0 {name=MPO5 w=20u l=6u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2820 430 0 1 {name=l181 lab=po}
C {lab_pin.sym} 2780 400 0 0 {name=l182 lab=x}
C {lab_pin.sym} 2820 370 0 1 {name=l183 lab=spo}
C {lab_pin.sym} 2820 400 0 1 {name=l184 lab=vdd}
T {matched to MPX5} 2760 452 0 0 0.22 0.22 {}
T {MPO6} 2910 350 0 0 0.26 0.26 {}
T {20u/6u ng=1} 2910 366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 400 0 0 {name=MPO6 w=20u l=6u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 3020 430 0 1 {name=l185 lab=po}
C {lab_pin.sym} 2980 400 0 0 {name=l186 lab=x}
C {lab_pin.sym} 3020 370 0 1 {name=l187 lab=spo}
C {lab_pin.sym} 3020 400 0 1 {name=l188 lab=vdd}
T {matched to MPX6} 2960 452 0 0 0.22 0.22 {}
T {MQX} 2110 550 0 0 0.26 0.26 {}
T {240u/1u ng=12} 2110 566 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 600 0 0 {name=MQX w=240u l=1u ng=12 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2220 630 0 1 {name=l189 lab=x}
C {lab_pin.sym} 2180 600 0 0 {name=l190 lab=pcas}
C {lab_pin.sym} 2220 570 0 1 {name=l191 lab=px}
C {lab_pin.sym} 2220 600 0 1 {name=l192 lab=vdd}
T {cascode, 60 uA} 2160 652 0 0 0.22 0.22 {}
T {MQO} 2710 550 0 0 0.26 0.26 {}
T {240u/1u ng=12} 2710 566 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 600 0 0 {name=MQO w=240u l=1u ng=12 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2820 630 0 1 {name=l193 lab=out1}
C {lab_pin.sym} 2780 600 0 0 {name=l194 lab=pcas}
C {lab_pin.sym} 2820 570 0 1 {name=l195 lab=po}
C {lab_pin.sym} 2820 600 0 1 {name=l196 lab=vdd}
T {cascode, 60 uA} 2760 652 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 700 1400 0 0 {name=RSA w=1u l=38u b=0 body=vss value=9.89k model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 700 1370 0 0 {name=l197 lab=sa}
C {lab_pin.sym} 700 1430 0 0 {name=l198 lab=vss}
T {one unit at 20 uA} 660 1452 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 1500 1400 0 0 {name=RSB w=1u l=38u b=0 body=vss value=9.89k model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1500 1370 0 0 {name=l199 lab=sb}
C {lab_pin.sym} 1500 1430 0 0 {name=l200 lab=vss}
T {one unit at 20 uA} 1460 1452 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 2000 1400 0 0 {name=RSOA w=1u l=38u b=0 body=vss value=9.89k model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2000 1370 0 0 {name=l201 lab=soa}
C {lab_pin.sym} 2000 1430 0 0 {name=l202 lab=vss}
T {three units in parallel at
60 uA} 1960 1452 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 2200 1400 0 0 {name=RSOB w=1u l=38u b=0 body=vss value=9.89k model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2200 1370 0 0 {name=l203 lab=soa}
C {lab_pin.sym} 2200 1430 0 0 {name=l204 lab=vss}
T {three units in parallel at
60 uA} 2160 1452 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 2400 1400 0 0 {name=RSOC w=1u l=38u b=0 body=vss value=9.89k model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2400 1370 0 0 {name=l205 lab=soa}
C {lab_pin.sym} 2400 1430 0 0 {name=l206 lab=vss}
T {three units in parallel at
60 uA} 2360 1452 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 2600 1400 0 0 {name=RSOD w=1u l=38u b=0 body=vss value=9.89k model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2600 1370 0 0 {name=l207 lab=sob}
C {lab_pin.sym} 2600 1430 0 0 {name=l208 lab=vss}
T {three units in parallel at
60 uA} 2560 1452 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 2800 1400 0 0 {name=RSOE w=1u l=38u b=0 body=vss value=9.89k model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2800 1370 0 0 {name=l209 lab=sob}
C {lab_pin.sym} 2800 1430 0 0 {name=l210 lab=vss}
T {three units in parallel at
60 uA} 2760 1452 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 3000 1400 0 0 {name=RSOF w=1u l=38u b=0 body=vss value=9.89k model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 3000 1370 0 0 {name=l211 lab=sob}
C {lab_pin.sym} 3000 1430 0 0 {name=l212 lab=vss}
T {three units in parallel at
60 uA} 2960 1452 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=RSPA w=1u l=38u b=0 body=vss value=9.89k model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 2000 30 0 0 {name=l214 lab=spx}
T {three units in parallel at
60 uA} 1960 52 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 2200 0 0 0 {name=RSPB w=1u l=38u b=0 body=vss value=9.89k model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2200 -30 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 2200 30 0 0 {name=l216 lab=spx}
T {three units in parallel at
60 uA} 2160 52 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=RSPC w=1u l=38u b=0 body=vss value=9.89k model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 2400 30 0 0 {name=l218 lab=spx}
T {three units in parallel at
60 uA} 2360 52 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 2600 0 0 0 {name=RSPD w=1u l=38u b=0 body=vss value=9.89k model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2600 -30 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 2600 30 0 0 {name=l220 lab=spo}
T {three units in parallel at
60 uA} 2560 52 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 2800 0 0 0 {name=RSPE w=1u l=38u b=0 body=vss value=9.89k model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2800 -30 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 2800 30 0 0 {name=l222 lab=spo}
T {three units in parallel at
60 uA} 2760 52 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 3000 0 0 0 {name=RSPF w=1u l=38u b=0 body=vss value=9.89k model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 3000 -30 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 3000 30 0 0 {name=l224 lab=spo}
T {three units in parallel at
60 uA} 2960 52 0 0 0.22 0.22 {}
T {MBN} -90 150 0 0 0.26 0.26 {}
T {10u/2u ng=1} -90 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MBN w=10u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 20 230 0 1 {name=l225 lab=ncas}
C {lab_pin.sym} -20 200 0 0 {name=l226 lab=pbias}
C {lab_pin.sym} 20 170 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l228 lab=vdd}
T {one bias unit, 5 uA} -40 252 0 0 0.22 0.22 {}
T {MRN} -90 750 0 0 0.26 0.26 {}
T {20u/1u ng=1} -90 766 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MRN w=20u l=1u ng=1 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 20 770 0 1 {name=l229 lab=ncas}
C {lab_pin.sym} -20 800 0 0 {name=l230 lab=ncas}
C {lab_pin.sym} 20 830 0 1 {name=l231 lab=rn}
C {lab_pin.sym} 20 800 0 1 {name=l232 lab=vss}
T {cascode replica, 1/12} -40 852 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RRN1 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 60 1000 2 0 {name=RRN2 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 120 1000 0 0 {name=RRN3 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
N 0 1030 60 1030 {lab=rrn_1}
C {lab_wire.sym} 60 1030 0 0 {name=l233 lab=rrn_1}
N 60 970 120 970 {lab=rrn_2}
C {lab_wire.sym} 120 970 0 0 {name=l234 lab=rrn_2}
C {lab_pin.sym} 0 970 0 0 {name=l235 lab=rn}
C {lab_pin.sym} 120 1030 0 1 {name=l236 lab=vss}
T {RRN1 to RRN3, 0.5u x 77u,
39.7k each} -30 916 0 0 0.22 0.22 {}
T {120 kohm, 0.6 V at 5 uA} -40 1052 0 0 0.22 0.22 {}
T {MBP} 110 1150 0 0 0.26 0.26 {}
T {5u/2u ng=1} 110 1166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1200 0 0 {name=MBP w=5u l=2u ng=1 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 220 1170 0 1 {name=l237 lab=pcas}
C {lab_pin.sym} 180 1200 0 0 {name=l238 lab=nbias}
C {lab_pin.sym} 220 1230 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 220 1200 0 1 {name=l240 lab=vss}
T {one bias unit, 5 uA} 160 1252 0 0 0.22 0.22 {}
T {MRP} 110 550 0 0 0.26 0.26 {}
T {20u/1u ng=1} 110 566 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 600 0 0 {name=MRP w=20u l=1u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 220 630 0 1 {name=l241 lab=pcas}
C {lab_pin.sym} 180 600 0 0 {name=l242 lab=pcas}
C {lab_pin.sym} 220 570 0 1 {name=l243 lab=rp}
C {lab_pin.sym} 220 600 0 1 {name=l244 lab=vdd}
T {cascode replica, 1/12} 160 652 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RRP1 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 260 0 2 0 {name=RRP2 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=RRP3 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
N 200 30 260 30 {lab=rrp_1}
C {lab_wire.sym} 260 30 0 0 {name=l245 lab=rrp_1}
N 260 -30 320 -30 {lab=rrp_2}
C {lab_wire.sym} 320 -30 0 0 {name=l246 lab=rrp_2}
C {lab_pin.sym} 200 -30 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 320 30 0 1 {name=l248 lab=rp}
T {RRP1 to RRP3, 0.5u x 77u,
39.7k each} 170 -84 0 0 0.22 0.22 {}
T {120 kohm, 0.6 V at 5 uA} 160 52 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=RF1 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 460 600 2 0 {name=RF2 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 520 600 0 0 {name=RF3 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 580 600 2 0 {name=RF4 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 640 600 0 0 {name=RF5 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 700 600 2 0 {name=RF6 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 760 600 0 0 {name=RF7 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 820 600 2 0 {name=RF8 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 880 600 0 0 {name=RF9 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 880 720 0 0 {name=RF10 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 820 720 2 0 {name=RF11 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 760 720 0 0 {name=RF12 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 700 720 2 0 {name=RF13 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 640 720 0 0 {name=RF14 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 580 720 2 0 {name=RF15 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 520 720 0 0 {name=RF16 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 460 720 2 0 {name=RF17 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 400 720 0 0 {name=RF18 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 400 840 0 0 {name=RF19 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 460 840 2 0 {name=RF20 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 520 840 0 0 {name=RF21 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 580 840 2 0 {name=RF22 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 640 840 0 0 {name=RF23 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 700 840 2 0 {name=RF24 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 760 840 0 0 {name=RF25 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 820 840 2 0 {name=RF26 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 880 840 0 0 {name=RF27 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 880 960 0 0 {name=RF28 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 820 960 2 0 {name=RF29 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 760 960 0 0 {name=RF30 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 700 960 2 0 {name=RF31 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
N 400 630 460 630 {lab=rf_1}
C {lab_wire.sym} 460 630 0 0 {name=l249 lab=rf_1}
N 460 570 520 570 {lab=rf_2}
C {lab_wire.sym} 520 570 0 0 {name=l250 lab=rf_2}
N 520 630 580 630 {lab=rf_3}
C {lab_wire.sym} 580 630 0 0 {name=l251 lab=rf_3}
N 580 570 640 570 {lab=rf_4}
C {lab_wire.sym} 640 570 0 0 {name=l252 lab=rf_4}
N 640 630 700 630 {lab=rf_5}
C {lab_wire.sym} 700 630 0 0 {name=l253 lab=rf_5}
N 700 570 760 570 {lab=rf_6}
C {lab_wire.sym} 760 570 0 0 {name=l254 lab=rf_6}
N 760 630 820 630 {lab=rf_7}
C {lab_wire.sym} 820 630 0 0 {name=l255 lab=rf_7}
N 820 570 880 570 {lab=rf_8}
C {lab_wire.sym} 880 570 0 0 {name=l256 lab=rf_8}
N 880 630 880 690 {lab=rf_9}
C {lab_pin.sym} 880 660 0 1 {name=l257 lab=rf_9}
N 880 750 820 750 {lab=rf_10}
C {lab_wire.sym} 880 750 0 0 {name=l258 lab=rf_10}
N 820 690 760 690 {lab=rf_11}
C {lab_wire.sym} 820 690 0 0 {name=l259 lab=rf_11}
N 760 750 700 750 {lab=rf_12}
C {lab_wire.sym} 760 750 0 0 {name=l260 lab=rf_12}
N 700 690 640 690 {lab=rf_13}
C {lab_wire.sym} 700 690 0 0 {name=l261 lab=rf_13}
N 640 750 580 750 {lab=rf_14}
C {lab_wire.sym} 640 750 0 0 {name=l262 lab=rf_14}
N 580 690 520 690 {lab=rf_15}
C {lab_wire.sym} 580 690 0 0 {name=l263 lab=rf_15}
N 520 750 460 750 {lab=rf_16}
C {lab_wire.sym} 520 750 0 0 {name=l264 lab=rf_16}
N 460 690 400 690 {lab=rf_17}
C {lab_wire.sym} 460 690 0 0 {name=l265 lab=rf_17}
N 400 750 400 810 {lab=rf_18}
C {lab_pin.sym} 400 780 0 0 {name=l266 lab=rf_18}
N 400 870 460 870 {lab=rf_19}
C {lab_wire.sym} 460 870 0 0 {name=l267 lab=rf_19}
N 460 810 520 810 {lab=rf_20}
C {lab_wire.sym} 520 810 0 0 {name=l268 lab=rf_20}
N 520 870 580 870 {lab=rf_21}
C {lab_wire.sym} 580 870 0 0 {name=l269 lab=rf_21}
N 580 810 640 810 {lab=rf_22}
C {lab_wire.sym} 640 810 0 0 {name=l270 lab=rf_22}
N 640 870 700 870 {lab=rf_23}
C {lab_wire.sym} 700 870 0 0 {name=l271 lab=rf_23}
N 700 810 760 810 {lab=rf_24}
C {lab_wire.sym} 760 810 0 0 {name=l272 lab=rf_24}
N 760 870 820 870 {lab=rf_25}
C {lab_wire.sym} 820 870 0 0 {name=l273 lab=rf_25}
N 820 810 880 810 {lab=rf_26}
C {lab_wire.sym} 880 810 0 0 {name=l274 lab=rf_26}
N 880 870 880 930 {lab=rf_27}
C {lab_pin.sym} 880 900 0 1 {name=l275 lab=rf_27}
N 880 990 820 990 {lab=rf_28}
C {lab_wire.sym} 880 990 0 0 {name=l276 lab=rf_28}
N 820 930 760 930 {lab=rf_29}
C {lab_wire.sym} 820 930 0 0 {name=l277 lab=rf_29}
N 760 990 700 990 {lab=rf_30}
C {lab_wire.sym} 760 990 0 0 {name=l278 lab=rf_30}
C {lab_pin.sym} 400 570 0 0 {name=l279 lab=fb1}
C {lab_pin.sym} 700 930 0 0 {name=l280 lab=inn}
T {RF1 to RF31, 0.5u x 77u,
39.7k each} 370 516 0 0 0.22 0.22 {}
T {40 kohm units, 0.5 um for
low capacitance} 360 1012 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=RG w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l281 lab=inn}
C {lab_pin.sym} 1200 630 0 0 {name=l282 lab=ref}
T {same unit as Rf1} 1160 652 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 1600 600 0 0 {name=RD1 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1600 570 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 1600 630 0 0 {name=l284 lab=vss}
T {array end dummy} 1560 652 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 1600 800 0 0 {name=RD2 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1600 770 0 0 {name=l285 lab=vss}
C {lab_pin.sym} 1600 830 0 0 {name=l286 lab=vss}
T {array end dummy} 1560 852 0 0 0.22 0.22 {}
T {CF} 1215 771 0 0 0.26 0.26 {}
T {cap_cmim
14u x 14u
C=296f} 1215 788 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=CF w=14u l=14u model=cap_cmim spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1200 770 0 0 {name=l287 lab=fb1}
C {lab_pin.sym} 1200 830 0 0 {name=l288 lab=inn}
T {lead, Cf Rf = Cin Rg} 1160 852 0 0 0.22 0.22 {}
T {CC1} 3110 550 0 0 0.26 0.26 {}
T {500u/10u ng=20} 3110 566 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 600 0 0 {name=CC1 w=500u l=10u ng=20 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 3220 570 0 1 {name=l289 lab=vss}
C {lab_pin.sym} 3180 600 0 0 {name=l290 lab=out1}
C {lab_pin.sym} 3220 630 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 3220 600 0 1 {name=l292 lab=vss}
T {half the MOS load, sets
the crossover, 10 um for
low series R} 3160 652 0 0 0.22 0.22 {}
T {CC2} 3110 750 0 0 0.26 0.26 {}
T {500u/10u ng=20} 3110 766 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 800 0 0 {name=CC2 w=500u l=10u ng=20 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 3220 770 0 1 {name=l293 lab=vss}
C {lab_pin.sym} 3180 800 0 0 {name=l294 lab=out1}
C {lab_pin.sym} 3220 830 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 3220 800 0 1 {name=l296 lab=vss}
T {half the MOS load, 25 um
fingers keep every channel
within 20 um of a tie} 3160 852 0 0 0.22 0.22 {}
