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
T {one twelfth of 6000 um2
for 1/f noise, weak
inversion} 1160 252 0 0 0.22 0.22 {}
T {MP2} 1310 150 0 0 0.26 0.26 {}
T {500u/1u ng=20} 1310 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 200 0 0 {name=MP2 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1420 230 0 1 {name=l9 lab=b}
C {lab_pin.sym} 1380 200 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 1420 170 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 1420 200 0 1 {name=l12 lab=tail}
T {one twelfth of 6000 um2
for 1/f noise, weak
inversion} 1360 252 0 0 0.22 0.22 {}
T {MP3} 1510 150 0 0 0.26 0.26 {}
T {500u/1u ng=20} 1510 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 200 0 0 {name=MP3 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1620 230 0 1 {name=l13 lab=b}
C {lab_pin.sym} 1580 200 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 1620 170 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 1620 200 0 1 {name=l16 lab=tail}
T {one twelfth of 6000 um2
for 1/f noise, weak
inversion} 1560 252 0 0 0.22 0.22 {}
T {MP4} 1710 150 0 0 0.26 0.26 {}
T {500u/1u ng=20} 1710 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 200 0 0 {name=MP4 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1820 230 0 1 {name=l17 lab=b}
C {lab_pin.sym} 1780 200 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 1820 170 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 1820 200 0 1 {name=l20 lab=tail}
T {one twelfth of 6000 um2
for 1/f noise, weak
inversion} 1760 252 0 0 0.22 0.22 {}
T {MP5} 1110 350 0 0 0.26 0.26 {}
T {500u/1u ng=20} 1110 366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=MP5 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1220 430 0 1 {name=l21 lab=b}
C {lab_pin.sym} 1180 400 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 1220 370 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 1220 400 0 1 {name=l24 lab=tail}
T {one twelfth of 6000 um2
for 1/f noise, weak
inversion} 1160 452 0 0 0.22 0.22 {}
T {MP6} 1310 350 0 0 0.26 0.26 {}
T {500u/1u ng=20} 1310 366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 400 0 0 {name=MP6 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1420 430 0 1 {name=l25 lab=b}
C {lab_pin.sym} 1380 400 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 1420 370 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 1420 400 0 1 {name=l28 lab=tail}
T {one twelfth of 6000 um2
for 1/f noise, weak
inversion} 1360 452 0 0 0.22 0.22 {}
T {MP7} 1510 350 0 0 0.26 0.26 {}
T {500u/1u ng=20} 1510 366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 400 0 0 {name=MP7 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1620 430 0 1 {name=l29 lab=b}
C {lab_pin.sym} 1580 400 0 0 {name=l30 lab=inp}
C {lab_pin.sym} 1620 370 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 1620 400 0 1 {name=l32 lab=tail}
T {one twelfth of 6000 um2
for 1/f noise, weak
inversion} 1560 452 0 0 0.22 0.22 {}
T {MP8} 1710 350 0 0 0.26 0.26 {}
T {500u/1u ng=20} 1710 366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 400 0 0 {name=MP8 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1820 430 0 1 {name=l33 lab=b}
C {lab_pin.sym} 1780 400 0 0 {name=l34 lab=inp}
C {lab_pin.sym} 1820 370 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 1820 400 0 1 {name=l36 lab=tail}
T {one twelfth of 6000 um2
for 1/f noise, weak
inversion} 1760 452 0 0 0.22 0.22 {}
T {MP9} 1110 550 0 0 0.26 0.26 {}
T {500u/1u ng=20} 1110 566 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MP9 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1220 630 0 1 {name=l37 lab=b}
C {lab_pin.sym} 1180 600 0 0 {name=l38 lab=inp}
C {lab_pin.sym} 1220 570 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 1220 600 0 1 {name=l40 lab=tail}
T {one twelfth of 6000 um2
for 1/f noise, weak
inversion} 1160 652 0 0 0.22 0.22 {}
T {MP10} 1310 550 0 0 0.26 0.26 {}
T {500u/1u ng=20} 1310 566 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 600 0 0 {name=MP10 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1420 630 0 1 {name=l41 lab=b}
C {lab_pin.sym} 1380 600 0 0 {name=l42 lab=inp}
C {lab_pin.sym} 1420 570 0 1 {name=l43 lab=tail}
C {lab_pin.sym} 1420 600 0 1 {name=l44 lab=tail}
T {one twelfth of 6000 um2
for 1/f noise, weak
inversion} 1360 652 0 0 0.22 0.22 {}
T {MP11} 1510 550 0 0 0.26 0.26 {}
T {500u/1u ng=20} 1510 566 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 600 0 0 {name=MP11 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1620 630 0 1 {name=l45 lab=b}
C {lab_pin.sym} 1580 600 0 0 {name=l46 lab=inp}
C {lab_pin.sym} 1620 570 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 1620 600 0 1 {name=l48 lab=tail}
T {one twelfth of 6000 um2
for 1/f noise, weak
inversion} 1560 652 0 0 0.22 0.22 {}
T {MP12} 1710 550 0 0 0.26 0.26 {}
T {500u/1u ng=20} 1710 566 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 600 0 0 {name=MP12 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1820 630 0 1 {name=l49 lab=b}
C {lab_pin.sym} 1780 600 0 0 {name=l50 lab=inp}
C {lab_pin.sym} 1820 570 0 1 {name=l51 lab=tail}
C {lab_pin.sym} 1820 600 0 1 {name=l52 lab=tail}
T {one twelfth of 6000 um2
for 1/f noise, weak
inversion} 1760 652 0 0 0.22 0.22 {}
T {MM1} 310 150 0 0 0.26 0.26 {}
T {500u/1u ng=20} 310 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=MM1 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 420 230 0 1 {name=l53 lab=a}
C {lab_pin.sym} 380 200 0 0 {name=l54 lab=inn}
C {lab_pin.sym} 420 170 0 1 {name=l55 lab=tail}
C {lab_pin.sym} 420 200 0 1 {name=l56 lab=tail}
T {matched to MP1, common
centroid} 360 252 0 0 0.22 0.22 {}
T {MM2} 510 150 0 0 0.26 0.26 {}
T {500u/1u ng=20} 510 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MM2 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 620 230 0 1 {name=l57 lab=a}
C {lab_pin.sym} 580 200 0 0 {name=l58 lab=inn}
C {lab_pin.sym} 620 170 0 1 {name=l59 lab=tail}
C {lab_pin.sym} 620 200 0 1 {name=l60 lab=tail}
T {matched to MP2, common
centroid} 560 252 0 0 0.22 0.22 {}
T {MM3} 710 150 0 0 0.26 0.26 {}
T {500u/1u ng=20} 710 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=MM3 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 820 230 0 1 {name=l61 lab=a}
C {lab_pin.sym} 780 200 0 0 {name=l62 lab=inn}
C {lab_pin.sym} 820 170 0 1 {name=l63 lab=tail}
C {lab_pin.sym} 820 200 0 1 {name=l64 lab=tail}
T {matched to MP3, common
centroid} 760 252 0 0 0.22 0.22 {}
T {MM4} 910 150 0 0 0.26 0.26 {}
T {500u/1u ng=20} 910 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 200 0 0 {name=MM4 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1020 230 0 1 {name=l65 lab=a}
C {lab_pin.sym} 980 200 0 0 {name=l66 lab=inn}
C {lab_pin.sym} 1020 170 0 1 {name=l67 lab=tail}
C {lab_pin.sym} 1020 200 0 1 {name=l68 lab=tail}
T {matched to MP4, common
centroid} 960 252 0 0 0.22 0.22 {}
T {MM5} 310 350 0 0 0.26 0.26 {}
T {500u/1u ng=20} 310 366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=MM5 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 420 430 0 1 {name=l69 lab=a}
C {lab_pin.sym} 380 400 0 0 {name=l70 lab=inn}
C {lab_pin.sym} 420 370 0 1 {name=l71 lab=tail}
C {lab_pin.sym} 420 400 0 1 {name=l72 lab=tail}
T {matched to MP5, common
centroid} 360 452 0 0 0.22 0.22 {}
T {MM6} 510 350 0 0 0.26 0.26 {}
T {500u/1u ng=20} 510 366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=MM6 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 620 430 0 1 {name=l73 lab=a}
C {lab_pin.sym} 580 400 0 0 {name=l74 lab=inn}
C {lab_pin.sym} 620 370 0 1 {name=l75 lab=tail}
C {lab_pin.sym} 620 400 0 1 {name=l76 lab=tail}
T {matched to MP6, common
centroid} 560 452 0 0 0.22 0.22 {}
T {MM7} 710 350 0 0 0.26 0.26 {}
T {500u/1u ng=20} 710 366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=MM7 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 820 430 0 1 {name=l77 lab=a}
C {lab_pin.sym} 780 400 0 0 {name=l78 lab=inn}
C {lab_pin.sym} 820 370 0 1 {name=l79 lab=tail}
C {lab_pin.sym} 820 400 0 1 {name=l80 lab=tail}
T {matched to MP7, common
centroid} 760 452 0 0 0.22 0.22 {}
T {MM8} 910 350 0 0 0.26 0.26 {}
T {500u/1u ng=20} 910 366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 400 0 0 {name=MM8 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1020 430 0 1 {name=l81 lab=a}
C {lab_pin.sym} 980 400 0 0 {name=l82 lab=inn}
C {lab_pin.sym} 1020 370 0 1 {name=l83 lab=tail}
C {lab_pin.sym} 1020 400 0 1 {name=l84 lab=tail}
T {matched to MP8, common
centroid} 960 452 0 0 0.22 0.22 {}
T {MM9} 310 550 0 0 0.26 0.26 {}
T {500u/1u ng=20} 310 566 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MM9 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 420 630 0 1 {name=l85 lab=a}
C {lab_pin.sym} 380 600 0 0 {name=l86 lab=inn}
C {lab_pin.sym} 420 570 0 1 {name=l87 lab=tail}
C {lab_pin.sym} 420 600 0 1 {name=l88 lab=tail}
T {matched to MP9, common
centroid} 360 652 0 0 0.22 0.22 {}
T {MM10} 510 550 0 0 0.26 0.26 {}
T {500u/1u ng=20} 510 566 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=MM10 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 620 630 0 1 {name=l89 lab=a}
C {lab_pin.sym} 580 600 0 0 {name=l90 lab=inn}
C {lab_pin.sym} 620 570 0 1 {name=l91 lab=tail}
C {lab_pin.sym} 620 600 0 1 {name=l92 lab=tail}
T {matched to MP10, common
centroid} 560 652 0 0 0.22 0.22 {}
T {MM11} 710 550 0 0 0.26 0.26 {}
T {500u/1u ng=20} 710 566 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=MM11 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 820 630 0 1 {name=l93 lab=a}
C {lab_pin.sym} 780 600 0 0 {name=l94 lab=inn}
C {lab_pin.sym} 820 570 0 1 {name=l95 lab=tail}
C {lab_pin.sym} 820 600 0 1 {name=l96 lab=tail}
T {matched to MP11, common
centroid} 760 652 0 0 0.22 0.22 {}
T {MM12} 910 550 0 0 0.26 0.26 {}
T {500u/1u ng=20} 910 566 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 600 0 0 {name=MM12 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1020 630 0 1 {name=l97 lab=a}
C {lab_pin.sym} 980 600 0 0 {name=l98 lab=inn}
C {lab_pin.sym} 1020 570 0 1 {name=l99 lab=tail}
C {lab_pin.sym} 1020 600 0 1 {name=l100 lab=tail}
T {matched to MP12, common
centroid} 960 652 0 0 0.22 0.22 {}
T {MDA1} 510 1350 0 0 0.26 0.26 {}
T {20u/8u ng=1} 510 1366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1400 0 0 {name=MDA1 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 620 1370 0 1 {name=l101 lab=a}
C {lab_pin.sym} 580 1400 0 0 {name=l102 lab=a}
C {lab_pin.sym} 620 1430 0 1 {name=l103 lab=sa}
C {lab_pin.sym} 620 1400 0 1 {name=l104 lab=vss}
T {half the diode, long for
matching} 560 1452 0 0 0.22 0.22 {}
T {MDA2} 710 1350 0 0 0.26 0.26 {}
T {20u/8u ng=1} 710 1366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1400 0 0 {name=MDA2 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 820 1370 0 1 {name=l105 lab=a}
C {lab_pin.sym} 780 1400 0 0 {name=l106 lab=a}
C {lab_pin.sym} 820 1430 0 1 {name=l107 lab=sa}
C {lab_pin.sym} 820 1400 0 1 {name=l108 lab=vss}
T {half the diode, long for
matching} 760 1452 0 0 0.22 0.22 {}
T {MDB1} 1310 1350 0 0 0.26 0.26 {}
T {20u/8u ng=1} 1310 1366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1400 0 0 {name=MDB1 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1420 1370 0 1 {name=l109 lab=b}
C {lab_pin.sym} 1380 1400 0 0 {name=l110 lab=b}
C {lab_pin.sym} 1420 1430 0 1 {name=l111 lab=sb}
C {lab_pin.sym} 1420 1400 0 1 {name=l112 lab=vss}
T {half the diode, long for
matching} 1360 1452 0 0 0.22 0.22 {}
T {MDB2} 1510 1350 0 0 0.26 0.26 {}
T {20u/8u ng=1} 1510 1366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1400 0 0 {name=MDB2 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1620 1370 0 1 {name=l113 lab=b}
C {lab_pin.sym} 1580 1400 0 0 {name=l114 lab=b}
C {lab_pin.sym} 1620 1430 0 1 {name=l115 lab=sb}
C {lab_pin.sym} 1620 1400 0 1 {name=l116 lab=vss}
T {half the diode, long for
matching} 1560 1452 0 0 0.22 0.22 {}
T {MOA1} 1910 1150 0 0 0.26 0.26 {}
T {20u/8u ng=1} 1910 1166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1200 0 0 {name=MOA1 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2020 1170 0 1 {name=l117 lab=ca}
C {lab_pin.sym} 1980 1200 0 0 {name=l118 lab=a}
C {lab_pin.sym} 2020 1230 0 1 {name=l119 lab=soa}
C {lab_pin.sym} 2020 1200 0 1 {name=l120 lab=vss}
T {one of six units, B = 3} 1960 1252 0 0 0.22 0.22 {}
T {MOA2} 2110 1150 0 0 0.26 0.26 {}
T {20u/8u ng=1} 2110 1166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1200 0 0 {name=MOA2 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2220 1170 0 1 {name=l121 lab=ca}
C {lab_pin.sym} 2180 1200 0 0 {name=l122 lab=a}
C {lab_pin.sym} 2220 1230 0 1 {name=l123 lab=soa}
C {lab_pin.sym} 2220 1200 0 1 {name=l124 lab=vss}
T {one of six units, B = 3} 2160 1252 0 0 0.22 0.22 {}
T {MOA3} 2310 1150 0 0 0.26 0.26 {}
T {20u/8u ng=1} 2310 1166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1200 0 0 {name=MOA3 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2420 1170 0 1 {name=l125 lab=ca}
C {lab_pin.sym} 2380 1200 0 0 {name=l126 lab=a}
C {lab_pin.sym} 2420 1230 0 1 {name=l127 lab=soa}
C {lab_pin.sym} 2420 1200 0 1 {name=l128 lab=vss}
T {one of six units, B = 3} 2360 1252 0 0 0.22 0.22 {}
T {MOA4} 1910 1350 0 0 0.26 0.26 {}
T {20u/8u ng=1} 1910 1366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1400 0 0 {name=MOA4 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2020 1370 0 1 {name=l129 lab=ca}
C {lab_pin.sym} 1980 1400 0 0 {name=l130 lab=a}
C {lab_pin.sym} 2020 1430 0 1 {name=l131 lab=soa}
C {lab_pin.sym} 2020 1400 0 1 {name=l132 lab=vss}
T {one of six units, B = 3} 1960 1452 0 0 0.22 0.22 {}
T {MOA5} 2110 1350 0 0 0.26 0.26 {}
T {20u/8u ng=1} 2110 1366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1400 0 0 {name=MOA5 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2220 1370 0 1 {name=l133 lab=ca}
C {lab_pin.sym} 2180 1400 0 0 {name=l134 lab=a}
C {lab_pin.sym} 2220 1430 0 1 {name=l135 lab=soa}
C {lab_pin.sym} 2220 1400 0 1 {name=l136 lab=vss}
T {one of six units, B = 3} 2160 1452 0 0 0.22 0.22 {}
T {MOA6} 2310 1350 0 0 0.26 0.26 {}
T {20u/8u ng=1} 2310 1366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1400 0 0 {name=MOA6 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2420 1370 0 1 {name=l137 lab=ca}
C {lab_pin.sym} 2380 1400 0 0 {name=l138 lab=a}
C {lab_pin.sym} 2420 1430 0 1 {name=l139 lab=soa}
C {lab_pin.sym} 2420 1400 0 1 {name=l140 lab=vss}
T {one of six units, B = 3} 2360 1452 0 0 0.22 0.22 {}
T {MOB1} 2510 1150 0 0 0.26 0.26 {}
T {20u/8u ng=1} 2510 1166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1200 0 0 {name=MOB1 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2620 1170 0 1 {name=l141 lab=cb}
C {lab_pin.sym} 2580 1200 0 0 {name=l142 lab=b}
C {lab_pin.sym} 2620 1230 0 1 {name=l143 lab=sob}
C {lab_pin.sym} 2620 1200 0 1 {name=l144 lab=vss}
T {one of six units, B = 3} 2560 1252 0 0 0.22 0.22 {}
T {MOB2} 2710 1150 0 0 0.26 0.26 {}
T {20u/8u ng=1} 2710 1166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1200 0 0 {name=MOB2 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2820 1170 0 1 {name=l145 lab=cb}
C {lab_pin.sym} 2780 1200 0 0 {name=l146 lab=b}
C {lab_pin.sym} 2820 1230 0 1 {name=l147 lab=sob}
C {lab_pin.sym} 2820 1200 0 1 {name=l148 lab=vss}
T {one of six units, B = 3} 2760 1252 0 0 0.22 0.22 {}
T {MOB3} 2910 1150 0 0 0.26 0.26 {}
T {20u/8u ng=1} 2910 1166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1200 0 0 {name=MOB3 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 3020 1170 0 1 {name=l149 lab=cb}
C {lab_pin.sym} 2980 1200 0 0 {name=l150 lab=b}
C {lab_pin.sym} 3020 1230 0 1 {name=l151 lab=sob}
C {lab_pin.sym} 3020 1200 0 1 {name=l152 lab=vss}
T {one of six units, B = 3} 2960 1252 0 0 0.22 0.22 {}
T {MOB4} 2510 1350 0 0 0.26 0.26 {}
T {20u/8u ng=1} 2510 1366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1400 0 0 {name=MOB4 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2620 1370 0 1 {name=l153 lab=cb}
C {lab_pin.sym} 2580 1400 0 0 {name=l154 lab=b}
C {lab_pin.sym} 2620 1430 0 1 {name=l155 lab=sob}
C {lab_pin.sym} 2620 1400 0 1 {name=l156 lab=vss}
T {one of six units, B = 3} 2560 1452 0 0 0.22 0.22 {}
T {MOB5} 2710 1350 0 0 0.26 0.26 {}
T {20u/8u ng=1} 2710 1366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1400 0 0 {name=MOB5 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2820 1370 0 1 {name=l157 lab=cb}
C {lab_pin.sym} 2780 1400 0 0 {name=l158 lab=b}
C {lab_pin.sym} 2820 1430 0 1 {name=l159 lab=sob}
C {lab_pin.sym} 2820 1400 0 1 {name=l160 lab=vss}
T {one of six units, B = 3} 2760 1452 0 0 0.22 0.22 {}
T {MOB6} 2910 1350 0 0 0.26 0.26 {}
T {20u/8u ng=1} 2910 1366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1400 0 0 {name=MOB6 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 3020 1370 0 1 {name=l161 lab=cb}
C {lab_pin.sym} 2980 1400 0 0 {name=l162 lab=b}
C {lab_pin.sym} 3020 1430 0 1 {name=l163 lab=sob}
C {lab_pin.sym} 3020 1400 0 1 {name=l164 lab=vss}
T {one of six units, B = 3} 2960 1452 0 0 0.22 0.22 {}
T {MCA} 2110 950 0 0 0.26 0.26 {}
T {240u/1u ng=12} 2110 966 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1000 0 0 {name=MCA w=240u l=1u ng=12 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2220 970 0 1 {name=l165 lab=x}
C {lab_pin.sym} 2180 1000 0 0 {name=l166 lab=ncas}
C {lab_pin.sym} 2220 1030 0 1 {name=l167 lab=ca}
C {lab_pin.sym} 2220 1000 0 1 {name=l168 lab=vss}
T {cascode, 60 uA} 2160 1052 0 0 0.22 0.22 {}
T {MCB} 2710 950 0 0 0.26 0.26 {}
T {240u/1u ng=12} 2710 966 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1000 0 0 {name=MCB w=240u l=1u ng=12 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2820 970 0 1 {name=l169 lab=out1}
C {lab_pin.sym} 2780 1000 0 0 {name=l170 lab=ncas}
C {lab_pin.sym} 2820 1030 0 1 {name=l171 lab=cb}
C {lab_pin.sym} 2820 1000 0 1 {name=l172 lab=vss}
T {cascode, 60 uA} 2760 1052 0 0 0.22 0.22 {}
T {MPX1} 1910 150 0 0 0.26 0.26 {}
T {20u/6u ng=1} 1910 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 200 0 0 {name=MPX1 w=20u l=6u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2020 230 0 1 {name=l173 lab=px}
C {lab_pin.sym} 1980 200 0 0 {name=l174 lab=x}
C {lab_pin.sym} 2020 170 0 1 {name=l175 lab=spx}
C {lab_pin.sym} 2020 200 0 1 {name=l176 lab=vdd}
T {one of six units, low
overdrive for swing} 1960 252 0 0 0.22 0.22 {}
T {MPX2} 2110 150 0 0 0.26 0.26 {}
T {20u/6u ng=1} 2110 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 200 0 0 {name=MPX2 w=20u l=6u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2220 230 0 1 {name=l177 lab=px}
C {lab_pin.sym} 2180 200 0 0 {name=l178 lab=x}
C {lab_pin.sym} 2220 170 0 1 {name=l179 lab=spx}
C {lab_pin.sym} 2220 200 0 1 {name=l180 lab=vdd}
T {one of six units, low
overdrive for swing} 2160 252 0 0 0.22 0.22 {}
T {MPX3} 2310 150 0 0 0.26 0.26 {}
T {20u/6u ng=1} 2310 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 200 0 0 {name=MPX3 w=20u l=6u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2420 230 0 1 {name=l181 lab=px}
C {lab_pin.sym} 2380 200 0 0 {name=l182 lab=x}
C {lab_pin.sym} 2420 170 0 1 {name=l183 lab=spx}
C {lab_pin.sym} 2420 200 0 1 {name=l184 lab=vdd}
T {one of six units, low
overdrive for swing} 2360 252 0 0 0.22 0.22 {}
T {MPX4} 1910 350 0 0 0.26 0.26 {}
T {20u/6u ng=1} 1910 366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 400 0 0 {name=MPX4 w=20u l=6u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2020 430 0 1 {name=l185 lab=px}
C {lab_pin.sym} 1980 400 0 0 {name=l186 lab=x}
C {lab_pin.sym} 2020 370 0 1 {name=l187 lab=spx}
C {lab_pin.sym} 2020 400 0 1 {name=l188 lab=vdd}
T {one of six units, low
overdrive for swing} 1960 452 0 0 0.22 0.22 {}
T {MPX5} 2110 350 0 0 0.26 0.26 {}
T {20u/6u ng=1} 2110 366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 400 0 0 {name=MPX5 w=20u l=6u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2220 430 0 1 {name=l189 lab=px}
C {lab_pin.sym} 2180 400 0 0 {name=l190 lab=x}
C {lab_pin.sym} 2220 370 0 1 {name=l191 lab=spx}
C {lab_pin.sym} 2220 400 0 1 {name=l192 lab=vdd}
T {one of six units, low
overdrive for swing} 2160 452 0 0 0.22 0.22 {}
T {MPX6} 2310 350 0 0 0.26 0.26 {}
T {20u/6u ng=1} 2310 366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 400 0 0 {name=MPX6 w=20u l=6u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2420 430 0 1 {name=l193 lab=px}
C {lab_pin.sym} 2380 400 0 0 {name=l194 lab=x}
C {lab_pin.sym} 2420 370 0 1 {name=l195 lab=spx}
C {lab_pin.sym} 2420 400 0 1 {name=l196 lab=vdd}
T {one of six units, low
overdrive for swing} 2360 452 0 0 0.22 0.22 {}
T {MPO1} 2510 150 0 0 0.26 0.26 {}
T {20u/6u ng=1} 2510 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 200 0 0 {name=MPO1 w=20u l=6u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2620 230 0 1 {name=l197 lab=po}
C {lab_pin.sym} 2580 200 0 0 {name=l198 lab=x}
C {lab_pin.sym} 2620 170 0 1 {name=l199 lab=spo}
C {lab_pin.sym} 2620 200 0 1 {name=l200 lab=vdd}
T {matched to MPX1} 2560 252 0 0 0.22 0.22 {}
T {MPO2} 2710 150 0 0 0.26 0.26 {}
T {20u/6u ng=1} 2710 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 200 0 0 {name=MPO2 w=20u l=6u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2820 230 0 1 {name=l201 lab=po}
C {lab_pin.sym} 2780 200 0 0 {name=l202 lab=x}
C {lab_pin.sym} 2820 170 0 1 {name=l203 lab=spo}
C {lab_pin.sym} 2820 200 0 1 {name=l204 lab=vdd}
T {matched to MPX2} 2760 252 0 0 0.22 0.22 {}
T {MPO3} 2910 150 0 0 0.26 0.26 {}
T {20u/6u ng=1} 2910 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 200 0 0 {name=MPO3 w=20u l=6u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 3020 230 0 1 {name=l205 lab=po}
C {lab_pin.sym} 2980 200 0 0 {name=l206 lab=x}
C {lab_pin.sym} 3020 170 0 1 {name=l207 lab=spo}
C {lab_pin.sym} 3020 200 0 1 {name=l208 lab=vdd}
T {matched to MPX3} 2960 252 0 0 0.22 0.22 {}
T {MPO4} 2510 350 0 0 0.26 0.26 {}
T {20u/6u ng=1} 2510 366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 400 0 0 {name=MPO4 w=20u l=6u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2620 430 0 1 {name=l209 lab=po}
C {lab_pin.sym} 2580 400 0 0 {name=l210 lab=x}
C {lab_pin.sym} 2620 370 0 1 {name=l211 lab=spo}
C {lab_pin.sym} 2620 400 0 1 {name=l212 lab=vdd}
T {matched to MPX4} 2560 452 0 0 0.22 0.22 {}
T {MPO5} 2710 350 0 0 0.26 0.26 {}
T {20u/6u ng=1} 2710 366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 400 0 0 {name=MPO5 w=20u l=6u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2820 430 0 1 {name=l213 lab=po}
C {lab_pin.sym} 2780 400 0 0 {name=l214 lab=x}
C {lab_pin.sym} 2820 370 0 1 {name=l215 lab=spo}
C {lab_pin.sym} 2820 400 0 1 {name=l216 lab=vdd}
T {matched to MPX5} 2760 452 0 0 0.22 0.22 {}
T {MPO6} 2910 350 0 0 0.26 0.26 {}
T {20u/6u ng=1} 2910 366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 400 0 0 {name=MPO6 w=20u l=6u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 3020 430 0 1 {name=l217 lab=po}
C {lab_pin.sym} 2980 400 0 0 {name=l218 lab=x}
C {lab_pin.sym} 3020 370 0 1 {name=l219 lab=spo}
C {lab_pin.sym} 3020 400 0 1 {name=l220 lab=vdd}
T {matched to MPX6} 2960 452 0 0 0.22 0.22 {}
T {MQX} 2110 750 0 0 0.26 0.26 {}
T {240u/1u ng=12} 2110 766 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 800 0 0 {name=MQX w=240u l=1u ng=12 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2220 830 0 1 {name=l221 lab=x}
C {lab_pin.sym} 2180 800 0 0 {name=l222 lab=pcas}
C {lab_pin.sym} 2220 770 0 1 {name=l223 lab=px}
C {lab_pin.sym} 2220 800 0 1 {name=l224 lab=vdd}
T {cascode, 60 uA} 2160 852 0 0 0.22 0.22 {}
T {MQO} 2710 750 0 0 0.26 0.26 {}
T {240u/1u ng=12} 2710 766 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 800 0 0 {name=MQO w=240u l=1u ng=12 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2820 830 0 1 {name=l225 lab=out1}
C {lab_pin.sym} 2780 800 0 0 {name=l226 lab=pcas}
C {lab_pin.sym} 2820 770 0 1 {name=l227 lab=po}
C {lab_pin.sym} 2820 800 0 1 {name=l228 lab=vdd}
T {cascode, 60 uA} 2760 852 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 700 1600 0 0 {name=RSA w=1u l=38u b=0 body=vss value=9.89k model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 700 1570 0 0 {name=l229 lab=sa}
C {lab_pin.sym} 700 1630 0 0 {name=l230 lab=vss}
T {one unit at 20 uA} 660 1652 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 1500 1600 0 0 {name=RSB w=1u l=38u b=0 body=vss value=9.89k model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1500 1570 0 0 {name=l231 lab=sb}
C {lab_pin.sym} 1500 1630 0 0 {name=l232 lab=vss}
T {one unit at 20 uA} 1460 1652 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 2000 1600 0 0 {name=RSOA w=1u l=38u b=0 body=vss value=9.89k model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2000 1570 0 0 {name=l233 lab=soa}
C {lab_pin.sym} 2000 1630 0 0 {name=l234 lab=vss}
T {three units in parallel at
60 uA} 1960 1652 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 2200 1600 0 0 {name=RSOB w=1u l=38u b=0 body=vss value=9.89k model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2200 1570 0 0 {name=l235 lab=soa}
C {lab_pin.sym} 2200 1630 0 0 {name=l236 lab=vss}
T {three units in parallel at
60 uA} 2160 1652 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 2400 1600 0 0 {name=RSOC w=1u l=38u b=0 body=vss value=9.89k model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2400 1570 0 0 {name=l237 lab=soa}
C {lab_pin.sym} 2400 1630 0 0 {name=l238 lab=vss}
T {three units in parallel at
60 uA} 2360 1652 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 2600 1600 0 0 {name=RSOD w=1u l=38u b=0 body=vss value=9.89k model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2600 1570 0 0 {name=l239 lab=sob}
C {lab_pin.sym} 2600 1630 0 0 {name=l240 lab=vss}
T {three units in parallel at
60 uA} 2560 1652 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 2800 1600 0 0 {name=RSOE w=1u l=38u b=0 body=vss value=9.89k model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2800 1570 0 0 {name=l241 lab=sob}
C {lab_pin.sym} 2800 1630 0 0 {name=l242 lab=vss}
T {three units in parallel at
60 uA} 2760 1652 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 3000 1600 0 0 {name=RSOF w=1u l=38u b=0 body=vss value=9.89k model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 3000 1570 0 0 {name=l243 lab=sob}
C {lab_pin.sym} 3000 1630 0 0 {name=l244 lab=vss}
T {three units in parallel at
60 uA} 2960 1652 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=RSPA w=1u l=38u b=0 body=vss value=9.89k model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 2000 30 0 0 {name=l246 lab=spx}
T {three units in parallel at
60 uA} 1960 52 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 2200 0 0 0 {name=RSPB w=1u l=38u b=0 body=vss value=9.89k model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2200 -30 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 2200 30 0 0 {name=l248 lab=spx}
T {three units in parallel at
60 uA} 2160 52 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=RSPC w=1u l=38u b=0 body=vss value=9.89k model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 2400 30 0 0 {name=l250 lab=spx}
T {three units in parallel at
60 uA} 2360 52 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 2600 0 0 0 {name=RSPD w=1u l=38u b=0 body=vss value=9.89k model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2600 -30 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 2600 30 0 0 {name=l252 lab=spo}
T {three units in parallel at
60 uA} 2560 52 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 2800 0 0 0 {name=RSPE w=1u l=38u b=0 body=vss value=9.89k model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2800 -30 0 0 {name=l253 lab=vdd}
C {lab_pin.sym} 2800 30 0 0 {name=l254 lab=spo}
T {three units in parallel at
60 uA} 2760 52 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 3000 0 0 0 {name=RSPF w=1u l=38u b=0 body=vss value=9.89k model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 3000 -30 0 0 {name=l255 lab=vdd}
C {lab_pin.sym} 3000 30 0 0 {name=l256 lab=spo}
T {three units in parallel at
60 uA} 2960 52 0 0 0.22 0.22 {}
T {MBN} -90 150 0 0 0.26 0.26 {}
T {10u/2u ng=1} -90 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MBN w=10u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 20 230 0 1 {name=l257 lab=ncas}
C {lab_pin.sym} -20 200 0 0 {name=l258 lab=pbias}
C {lab_pin.sym} 20 170 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l260 lab=vdd}
T {one bias unit, 5 uA} -40 252 0 0 0.22 0.22 {}
T {MRN} -90 950 0 0 0.26 0.26 {}
T {20u/1u ng=1} -90 966 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MRN w=20u l=1u ng=1 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 20 970 0 1 {name=l261 lab=ncas}
C {lab_pin.sym} -20 1000 0 0 {name=l262 lab=ncas}
C {lab_pin.sym} 20 1030 0 1 {name=l263 lab=rn}
C {lab_pin.sym} 20 1000 0 1 {name=l264 lab=vss}
T {cascode replica, 1/12} -40 1052 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RRN1 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 60 1200 2 0 {name=RRN2 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 120 1200 0 0 {name=RRN3 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
N 0 1230 60 1230 {lab=rrn_1}
C {lab_wire.sym} 60 1230 0 0 {name=l265 lab=rrn_1}
N 60 1170 120 1170 {lab=rrn_2}
C {lab_wire.sym} 120 1170 0 0 {name=l266 lab=rrn_2}
C {lab_pin.sym} 0 1170 0 0 {name=l267 lab=rn}
C {lab_pin.sym} 120 1230 0 1 {name=l268 lab=vss}
T {RRN1 to RRN3, 0.5u x 77u,
39.7k each} -30 1116 0 0 0.22 0.22 {}
T {120 kohm, 0.6 V at 5 uA} -40 1252 0 0 0.22 0.22 {}
T {MBP} 110 1350 0 0 0.26 0.26 {}
T {5u/2u ng=1} 110 1366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1400 0 0 {name=MBP w=5u l=2u ng=1 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 220 1370 0 1 {name=l269 lab=pcas}
C {lab_pin.sym} 180 1400 0 0 {name=l270 lab=nbias}
C {lab_pin.sym} 220 1430 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 220 1400 0 1 {name=l272 lab=vss}
T {one bias unit, 5 uA} 160 1452 0 0 0.22 0.22 {}
T {MRP} 110 750 0 0 0.26 0.26 {}
T {20u/1u ng=1} 110 766 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 800 0 0 {name=MRP w=20u l=1u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 220 830 0 1 {name=l273 lab=pcas}
C {lab_pin.sym} 180 800 0 0 {name=l274 lab=pcas}
C {lab_pin.sym} 220 770 0 1 {name=l275 lab=rp}
C {lab_pin.sym} 220 800 0 1 {name=l276 lab=vdd}
T {cascode replica, 1/12} 160 852 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RRP1 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 260 0 2 0 {name=RRP2 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=RRP3 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
N 200 30 260 30 {lab=rrp_1}
C {lab_wire.sym} 260 30 0 0 {name=l277 lab=rrp_1}
N 260 -30 320 -30 {lab=rrp_2}
C {lab_wire.sym} 320 -30 0 0 {name=l278 lab=rrp_2}
C {lab_pin.sym} 200 -30 0 0 {name=l279 lab=vdd}
C {lab_pin.sym} 320 30 0 1 {name=l280 lab=rp}
T {RRP1 to RRP3, 0.5u x 77u,
39.7k each} 170 -84 0 0 0.22 0.22 {}
T {120 kohm, 0.6 V at 5 uA} 160 52 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 400 800 0 0 {name=RF1 w=0.5u l=38.5u b=0 body=vss value=19.9k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 460 800 2 0 {name=RF2 w=0.5u l=38.5u b=0 body=vss value=19.9k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 520 800 0 0 {name=RF3 w=0.5u l=38.5u b=0 body=vss value=19.9k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 580 800 2 0 {name=RF4 w=0.5u l=38.5u b=0 body=vss value=19.9k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 640 800 0 0 {name=RF5 w=0.5u l=38.5u b=0 body=vss value=19.9k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 700 800 2 0 {name=RF6 w=0.5u l=38.5u b=0 body=vss value=19.9k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 760 800 0 0 {name=RF7 w=0.5u l=38.5u b=0 body=vss value=19.9k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 820 800 2 0 {name=RF8 w=0.5u l=38.5u b=0 body=vss value=19.9k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 880 800 0 0 {name=RF9 w=0.5u l=38.5u b=0 body=vss value=19.9k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 880 920 0 0 {name=RF10 w=0.5u l=38.5u b=0 body=vss value=19.9k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 820 920 2 0 {name=RF11 w=0.5u l=38.5u b=0 body=vss value=19.9k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 760 920 0 0 {name=RF12 w=0.5u l=38.5u b=0 body=vss value=19.9k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 700 920 2 0 {name=RF13 w=0.5u l=38.5u b=0 body=vss value=19.9k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 640 920 0 0 {name=RF14 w=0.5u l=38.5u b=0 body=vss value=19.9k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 580 920 2 0 {name=RF15 w=0.5u l=38.5u b=0 body=vss value=19.9k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 520 920 0 0 {name=RF16 w=0.5u l=38.5u b=0 body=vss value=19.9k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 460 920 2 0 {name=RF17 w=0.5u l=38.5u b=0 body=vss value=19.9k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 400 920 0 0 {name=RF18 w=0.5u l=38.5u b=0 body=vss value=19.9k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 400 1040 0 0 {name=RF19 w=0.5u l=38.5u b=0 body=vss value=19.9k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 460 1040 2 0 {name=RF20 w=0.5u l=38.5u b=0 body=vss value=19.9k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 520 1040 0 0 {name=RF21 w=0.5u l=38.5u b=0 body=vss value=19.9k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 580 1040 2 0 {name=RF22 w=0.5u l=38.5u b=0 body=vss value=19.9k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 640 1040 0 0 {name=RF23 w=0.5u l=38.5u b=0 body=vss value=19.9k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 700 1040 2 0 {name=RF24 w=0.5u l=38.5u b=0 body=vss value=19.9k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 760 1040 0 0 {name=RF25 w=0.5u l=38.5u b=0 body=vss value=19.9k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 820 1040 2 0 {name=RF26 w=0.5u l=38.5u b=0 body=vss value=19.9k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 880 1040 0 0 {name=RF27 w=0.5u l=38.5u b=0 body=vss value=19.9k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 880 1160 0 0 {name=RF28 w=0.5u l=38.5u b=0 body=vss value=19.9k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 820 1160 2 0 {name=RF29 w=0.5u l=38.5u b=0 body=vss value=19.9k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 760 1160 0 0 {name=RF30 w=0.5u l=38.5u b=0 body=vss value=19.9k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 700 1160 2 0 {name=RF31 w=0.5u l=38.5u b=0 body=vss value=19.9k model=rppd spiceprefix=X m=1 hide_texts=true}
N 400 830 460 830 {lab=rf_1}
C {lab_wire.sym} 460 830 0 0 {name=l281 lab=rf_1}
N 460 770 520 770 {lab=rf_2}
C {lab_wire.sym} 520 770 0 0 {name=l282 lab=rf_2}
N 520 830 580 830 {lab=rf_3}
C {lab_wire.sym} 580 830 0 0 {name=l283 lab=rf_3}
N 580 770 640 770 {lab=rf_4}
C {lab_wire.sym} 640 770 0 0 {name=l284 lab=rf_4}
N 640 830 700 830 {lab=rf_5}
C {lab_wire.sym} 700 830 0 0 {name=l285 lab=rf_5}
N 700 770 760 770 {lab=rf_6}
C {lab_wire.sym} 760 770 0 0 {name=l286 lab=rf_6}
N 760 830 820 830 {lab=rf_7}
C {lab_wire.sym} 820 830 0 0 {name=l287 lab=rf_7}
N 820 770 880 770 {lab=rf_8}
C {lab_wire.sym} 880 770 0 0 {name=l288 lab=rf_8}
N 880 830 880 890 {lab=rf_9}
C {lab_pin.sym} 880 860 0 1 {name=l289 lab=rf_9}
N 880 950 820 950 {lab=rf_10}
C {lab_wire.sym} 880 950 0 0 {name=l290 lab=rf_10}
N 820 890 760 890 {lab=rf_11}
C {lab_wire.sym} 820 890 0 0 {name=l291 lab=rf_11}
N 760 950 700 950 {lab=rf_12}
C {lab_wire.sym} 760 950 0 0 {name=l292 lab=rf_12}
N 700 890 640 890 {lab=rf_13}
C {lab_wire.sym} 700 890 0 0 {name=l293 lab=rf_13}
N 640 950 580 950 {lab=rf_14}
C {lab_wire.sym} 640 950 0 0 {name=l294 lab=rf_14}
N 580 890 520 890 {lab=rf_15}
C {lab_wire.sym} 580 890 0 0 {name=l295 lab=rf_15}
N 520 950 460 950 {lab=rf_16}
C {lab_wire.sym} 520 950 0 0 {name=l296 lab=rf_16}
N 460 890 400 890 {lab=rf_17}
C {lab_wire.sym} 460 890 0 0 {name=l297 lab=rf_17}
N 400 950 400 1010 {lab=rf_18}
C {lab_pin.sym} 400 980 0 0 {name=l298 lab=rf_18}
N 400 1070 460 1070 {lab=rf_19}
C {lab_wire.sym} 460 1070 0 0 {name=l299 lab=rf_19}
N 460 1010 520 1010 {lab=rf_20}
C {lab_wire.sym} 520 1010 0 0 {name=l300 lab=rf_20}
N 520 1070 580 1070 {lab=rf_21}
C {lab_wire.sym} 580 1070 0 0 {name=l301 lab=rf_21}
N 580 1010 640 1010 {lab=rf_22}
C {lab_wire.sym} 640 1010 0 0 {name=l302 lab=rf_22}
N 640 1070 700 1070 {lab=rf_23}
C {lab_wire.sym} 700 1070 0 0 {name=l303 lab=rf_23}
N 700 1010 760 1010 {lab=rf_24}
C {lab_wire.sym} 760 1010 0 0 {name=l304 lab=rf_24}
N 760 1070 820 1070 {lab=rf_25}
C {lab_wire.sym} 820 1070 0 0 {name=l305 lab=rf_25}
N 820 1010 880 1010 {lab=rf_26}
C {lab_wire.sym} 880 1010 0 0 {name=l306 lab=rf_26}
N 880 1070 880 1130 {lab=rf_27}
C {lab_pin.sym} 880 1100 0 1 {name=l307 lab=rf_27}
N 880 1190 820 1190 {lab=rf_28}
C {lab_wire.sym} 880 1190 0 0 {name=l308 lab=rf_28}
N 820 1130 760 1130 {lab=rf_29}
C {lab_wire.sym} 820 1130 0 0 {name=l309 lab=rf_29}
N 760 1190 700 1190 {lab=rf_30}
C {lab_wire.sym} 760 1190 0 0 {name=l310 lab=rf_30}
C {lab_pin.sym} 400 770 0 0 {name=l311 lab=fb1}
C {lab_pin.sym} 700 1130 0 0 {name=l312 lab=inn}
T {RF1 to RF31, 0.5u x 38.5u,
19.9k each} 370 716 0 0 0.22 0.22 {}
T {20 kohm units, low Rg1
noise, 0.5 um for low
capacitance} 360 1212 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 1200 800 0 0 {name=RG w=0.5u l=38.5u b=0 body=vss value=19.9k model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1200 770 0 0 {name=l313 lab=inn}
C {lab_pin.sym} 1200 830 0 0 {name=l314 lab=ref}
T {same unit as Rf1} 1160 852 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 1600 800 0 0 {name=RD1 w=0.5u l=38.5u b=0 body=vss value=19.9k model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1600 770 0 0 {name=l315 lab=vss}
C {lab_pin.sym} 1600 830 0 0 {name=l316 lab=vss}
T {array end dummy} 1560 852 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 1600 1000 0 0 {name=RD2 w=0.5u l=38.5u b=0 body=vss value=19.9k model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1600 970 0 0 {name=l317 lab=vss}
C {lab_pin.sym} 1600 1030 0 0 {name=l318 lab=vss}
T {array end dummy} 1560 1052 0 0 0.22 0.22 {}
T {CF} 1215 971 0 0 0.26 0.26 {}
T {cap_cmim
19.8u x 19.8u
C=591f} 1215 988 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1000 0 0 {name=CF w=19.8u l=19.8u model=cap_cmim spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1200 970 0 0 {name=l319 lab=fb1}
C {lab_pin.sym} 1200 1030 0 0 {name=l320 lab=inn}
T {lead, Cf Rf = Cin Rg} 1160 1052 0 0 0.22 0.22 {}
T {CC1} 3110 750 0 0 0.26 0.26 {}
T {500u/10u ng=20} 3110 766 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 800 0 0 {name=CC1 w=500u l=10u ng=20 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 3220 770 0 1 {name=l321 lab=vss}
C {lab_pin.sym} 3180 800 0 0 {name=l322 lab=out1}
C {lab_pin.sym} 3220 830 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 3220 800 0 1 {name=l324 lab=vss}
T {half the MOS load, sets
the crossover, 10 um for
low series R} 3160 852 0 0 0.22 0.22 {}
T {CC2} 3110 950 0 0 0.26 0.26 {}
T {500u/10u ng=20} 3110 966 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 1000 0 0 {name=CC2 w=500u l=10u ng=20 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 3220 1030 0 1 {name=l325 lab=vdd}
C {lab_pin.sym} 3180 1000 0 0 {name=l326 lab=out1}
C {lab_pin.sym} 3220 970 0 1 {name=l327 lab=vdd}
C {lab_pin.sym} 3220 1000 0 1 {name=l328 lab=vdd}
T {half the MOS load on vdd,
so that out1 following
vdd/2 draws no net load
current} 3160 1052 0 0 0.22 0.22 {}
