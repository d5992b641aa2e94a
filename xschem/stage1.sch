v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage1  (typed by xschem/draw.py from stage1.list)} 0 -300 0 0 0.6 0.6 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=nbias}
C {ipin.sym} -300 120 0 0 {name=p4 lab=pbias}
C {ipin.sym} -300 160 0 0 {name=p5 lab=inp}
C {iopin.sym} -300 200 0 0 {name=p6 lab=ref}
C {opin.sym} -300 240 0 0 {name=p7 lab=out1}
C {ipin.sym} -300 280 0 0 {name=p8 lab=fb1}
C {iopin.sym} -300 320 0 0 {name=p9 lab=a}
C {iopin.sym} -300 360 0 0 {name=p10 lab=b}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MT w=80u l=2u ng=4 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {eight bias units, 40 uA, drawn as four 20 um fingers} -40 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MP1 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 540 30 0 1 {name=l5 lab=b}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 540 -30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=tail}
T {one eighth of 4000 um2 for 1/f noise, weak inversion} 480 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MP2 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1060 30 0 1 {name=l9 lab=b}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 1060 -30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=tail}
T {one eighth of 4000 um2 for 1/f noise, weak inversion} 1000 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 0 0 0 {name=MP3 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1580 30 0 1 {name=l13 lab=b}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 1580 -30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 1580 0 0 1 {name=l16 lab=tail}
T {one eighth of 4000 um2 for 1/f noise, weak inversion} 1520 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 0 0 0 {name=MP4 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2100 30 0 1 {name=l17 lab=b}
C {lab_pin.sym} 2060 0 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 2100 -30 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 2100 0 0 1 {name=l20 lab=tail}
T {one eighth of 4000 um2 for 1/f noise, weak inversion} 2040 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 0 0 0 {name=MP5 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2620 30 0 1 {name=l21 lab=b}
C {lab_pin.sym} 2580 0 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 2620 -30 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 2620 0 0 1 {name=l24 lab=tail}
T {one eighth of 4000 um2 for 1/f noise, weak inversion} 2560 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MP6 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 290 0 1 {name=l25 lab=b}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=tail}
T {one eighth of 4000 um2 for 1/f noise, weak inversion} -40 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 260 0 0 {name=MP7 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 540 290 0 1 {name=l29 lab=b}
C {lab_pin.sym} 500 260 0 0 {name=l30 lab=inp}
C {lab_pin.sym} 540 230 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 540 260 0 1 {name=l32 lab=tail}
T {one eighth of 4000 um2 for 1/f noise, weak inversion} 480 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 260 0 0 {name=MP8 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1060 290 0 1 {name=l33 lab=b}
C {lab_pin.sym} 1020 260 0 0 {name=l34 lab=inp}
C {lab_pin.sym} 1060 230 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 1060 260 0 1 {name=l36 lab=tail}
T {one eighth of 4000 um2 for 1/f noise, weak inversion} 1000 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 260 0 0 {name=MM1 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1580 290 0 1 {name=l37 lab=a}
C {lab_pin.sym} 1540 260 0 0 {name=l38 lab=inn}
C {lab_pin.sym} 1580 230 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 1580 260 0 1 {name=l40 lab=tail}
T {matched to MP1, common centroid} 1520 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 260 0 0 {name=MM2 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2100 290 0 1 {name=l41 lab=a}
C {lab_pin.sym} 2060 260 0 0 {name=l42 lab=inn}
C {lab_pin.sym} 2100 230 0 1 {name=l43 lab=tail}
C {lab_pin.sym} 2100 260 0 1 {name=l44 lab=tail}
T {matched to MP2, common centroid} 2040 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 260 0 0 {name=MM3 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2620 290 0 1 {name=l45 lab=a}
C {lab_pin.sym} 2580 260 0 0 {name=l46 lab=inn}
C {lab_pin.sym} 2620 230 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 2620 260 0 1 {name=l48 lab=tail}
T {matched to MP3, common centroid} 2560 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MM4 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 550 0 1 {name=l49 lab=a}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=inn}
C {lab_pin.sym} 20 490 0 1 {name=l51 lab=tail}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=tail}
T {matched to MP4, common centroid} -40 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 520 0 0 {name=MM5 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 540 550 0 1 {name=l53 lab=a}
C {lab_pin.sym} 500 520 0 0 {name=l54 lab=inn}
C {lab_pin.sym} 540 490 0 1 {name=l55 lab=tail}
C {lab_pin.sym} 540 520 0 1 {name=l56 lab=tail}
T {matched to MP5, common centroid} 480 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 520 0 0 {name=MM6 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1060 550 0 1 {name=l57 lab=a}
C {lab_pin.sym} 1020 520 0 0 {name=l58 lab=inn}
C {lab_pin.sym} 1060 490 0 1 {name=l59 lab=tail}
C {lab_pin.sym} 1060 520 0 1 {name=l60 lab=tail}
T {matched to MP6, common centroid} 1000 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 520 0 0 {name=MM7 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1580 550 0 1 {name=l61 lab=a}
C {lab_pin.sym} 1540 520 0 0 {name=l62 lab=inn}
C {lab_pin.sym} 1580 490 0 1 {name=l63 lab=tail}
C {lab_pin.sym} 1580 520 0 1 {name=l64 lab=tail}
T {matched to MP7, common centroid} 1520 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 520 0 0 {name=MM8 w=500u l=1u ng=20 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2100 550 0 1 {name=l65 lab=a}
C {lab_pin.sym} 2060 520 0 0 {name=l66 lab=inn}
C {lab_pin.sym} 2100 490 0 1 {name=l67 lab=tail}
C {lab_pin.sym} 2100 520 0 1 {name=l68 lab=tail}
T {matched to MP8, common centroid} 2040 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 520 0 0 {name=MDA1 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 2620 490 0 1 {name=l69 lab=a}
C {lab_pin.sym} 2580 520 0 0 {name=l70 lab=a}
C {lab_pin.sym} 2620 550 0 1 {name=l71 lab=sa}
C {lab_pin.sym} 2620 520 0 1 {name=l72 lab=vss}
T {half the diode, long for matching} 2560 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MDA2 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 750 0 1 {name=l73 lab=a}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=a}
C {lab_pin.sym} 20 810 0 1 {name=l75 lab=sa}
C {lab_pin.sym} 20 780 0 1 {name=l76 lab=vss}
T {half the diode, long for matching} -40 840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 780 0 0 {name=MDB1 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 540 750 0 1 {name=l77 lab=b}
C {lab_pin.sym} 500 780 0 0 {name=l78 lab=b}
C {lab_pin.sym} 540 810 0 1 {name=l79 lab=sb}
C {lab_pin.sym} 540 780 0 1 {name=l80 lab=vss}
T {half the diode, long for matching} 480 840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 780 0 0 {name=MDB2 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1060 750 0 1 {name=l81 lab=b}
C {lab_pin.sym} 1020 780 0 0 {name=l82 lab=b}
C {lab_pin.sym} 1060 810 0 1 {name=l83 lab=sb}
C {lab_pin.sym} 1060 780 0 1 {name=l84 lab=vss}
T {half the diode, long for matching} 1000 840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 780 0 0 {name=MOA1 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1580 750 0 1 {name=l85 lab=ca}
C {lab_pin.sym} 1540 780 0 0 {name=l86 lab=a}
C {lab_pin.sym} 1580 810 0 1 {name=l87 lab=soa}
C {lab_pin.sym} 1580 780 0 1 {name=l88 lab=vss}
T {one of six units, B = 3} 1520 840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 780 0 0 {name=MOA2 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 2100 750 0 1 {name=l89 lab=ca}
C {lab_pin.sym} 2060 780 0 0 {name=l90 lab=a}
C {lab_pin.sym} 2100 810 0 1 {name=l91 lab=soa}
C {lab_pin.sym} 2100 780 0 1 {name=l92 lab=vss}
T {one of six units, B = 3} 2040 840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 780 0 0 {name=MOA3 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 2620 750 0 1 {name=l93 lab=ca}
C {lab_pin.sym} 2580 780 0 0 {name=l94 lab=a}
C {lab_pin.sym} 2620 810 0 1 {name=l95 lab=soa}
C {lab_pin.sym} 2620 780 0 1 {name=l96 lab=vss}
T {one of six units, B = 3} 2560 840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=MOA4 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 1010 0 1 {name=l97 lab=ca}
C {lab_pin.sym} -20 1040 0 0 {name=l98 lab=a}
C {lab_pin.sym} 20 1070 0 1 {name=l99 lab=soa}
C {lab_pin.sym} 20 1040 0 1 {name=l100 lab=vss}
T {one of six units, B = 3} -40 1100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1040 0 0 {name=MOA5 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 540 1010 0 1 {name=l101 lab=ca}
C {lab_pin.sym} 500 1040 0 0 {name=l102 lab=a}
C {lab_pin.sym} 540 1070 0 1 {name=l103 lab=soa}
C {lab_pin.sym} 540 1040 0 1 {name=l104 lab=vss}
T {one of six units, B = 3} 480 1100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1040 0 0 {name=MOA6 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1060 1010 0 1 {name=l105 lab=ca}
C {lab_pin.sym} 1020 1040 0 0 {name=l106 lab=a}
C {lab_pin.sym} 1060 1070 0 1 {name=l107 lab=soa}
C {lab_pin.sym} 1060 1040 0 1 {name=l108 lab=vss}
T {one of six units, B = 3} 1000 1100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1040 0 0 {name=MOB1 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1580 1010 0 1 {name=l109 lab=cb}
C {lab_pin.sym} 1540 1040 0 0 {name=l110 lab=b}
C {lab_pin.sym} 1580 1070 0 1 {name=l111 lab=sob}
C {lab_pin.sym} 1580 1040 0 1 {name=l112 lab=vss}
T {one of six units, B = 3} 1520 1100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 1040 0 0 {name=MOB2 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 2100 1010 0 1 {name=l113 lab=cb}
C {lab_pin.sym} 2060 1040 0 0 {name=l114 lab=b}
C {lab_pin.sym} 2100 1070 0 1 {name=l115 lab=sob}
C {lab_pin.sym} 2100 1040 0 1 {name=l116 lab=vss}
T {one of six units, B = 3} 2040 1100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1040 0 0 {name=MOB3 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 2620 1010 0 1 {name=l117 lab=cb}
C {lab_pin.sym} 2580 1040 0 0 {name=l118 lab=b}
C {lab_pin.sym} 2620 1070 0 1 {name=l119 lab=sob}
C {lab_pin.sym} 2620 1040 0 1 {name=l120 lab=vss}
T {one of six units, B = 3} 2560 1100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=MOB4 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 1270 0 1 {name=l121 lab=cb}
C {lab_pin.sym} -20 1300 0 0 {name=l122 lab=b}
C {lab_pin.sym} 20 1330 0 1 {name=l123 lab=sob}
C {lab_pin.sym} 20 1300 0 1 {name=l124 lab=vss}
T {one of six units, B = 3} -40 1360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1300 0 0 {name=MOB5 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 540 1270 0 1 {name=l125 lab=cb}
C {lab_pin.sym} 500 1300 0 0 {name=l126 lab=b}
C {lab_pin.sym} 540 1330 0 1 {name=l127 lab=sob}
C {lab_pin.sym} 540 1300 0 1 {name=l128 lab=vss}
T {one of six units, B = 3} 480 1360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1300 0 0 {name=MOB6 w=20u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1060 1270 0 1 {name=l129 lab=cb}
C {lab_pin.sym} 1020 1300 0 0 {name=l130 lab=b}
C {lab_pin.sym} 1060 1330 0 1 {name=l131 lab=sob}
C {lab_pin.sym} 1060 1300 0 1 {name=l132 lab=vss}
T {one of six units, B = 3} 1000 1360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1300 0 0 {name=MCA w=240u l=1u ng=12 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1580 1270 0 1 {name=l133 lab=x}
C {lab_pin.sym} 1540 1300 0 0 {name=l134 lab=ncas}
C {lab_pin.sym} 1580 1330 0 1 {name=l135 lab=ca}
C {lab_pin.sym} 1580 1300 0 1 {name=l136 lab=vss}
T {cascode, 60 uA} 1520 1360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 1300 0 0 {name=MCB w=240u l=1u ng=12 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 2100 1270 0 1 {name=l137 lab=out1}
C {lab_pin.sym} 2060 1300 0 0 {name=l138 lab=ncas}
C {lab_pin.sym} 2100 1330 0 1 {name=l139 lab=cb}
C {lab_pin.sym} 2100 1300 0 1 {name=l140 lab=vss}
T {cascode, 60 uA} 2040 1360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 1300 0 0 {name=MPX1 w=20u l=6u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2620 1330 0 1 {name=l141 lab=px}
C {lab_pin.sym} 2580 1300 0 0 {name=l142 lab=x}
C {lab_pin.sym} 2620 1270 0 1 {name=l143 lab=spx}
C {lab_pin.sym} 2620 1300 0 1 {name=l144 lab=vdd}
T {one of six units, low overdrive for swing} 2560 1360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1560 0 0 {name=MPX2 w=20u l=6u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 1590 0 1 {name=l145 lab=px}
C {lab_pin.sym} -20 1560 0 0 {name=l146 lab=x}
C {lab_pin.sym} 20 1530 0 1 {name=l147 lab=spx}
C {lab_pin.sym} 20 1560 0 1 {name=l148 lab=vdd}
T {one of six units, low overdrive for swing} -40 1620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1560 0 0 {name=MPX3 w=20u l=6u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 540 1590 0 1 {name=l149 lab=px}
C {lab_pin.sym} 500 1560 0 0 {name=l150 lab=x}
C {lab_pin.sym} 540 1530 0 1 {name=l151 lab=spx}
C {lab_pin.sym} 540 1560 0 1 {name=l152 lab=vdd}
T {one of six units, low overdrive for swing} 480 1620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1560 0 0 {name=MPX4 w=20u l=6u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1060 1590 0 1 {name=l153 lab=px}
C {lab_pin.sym} 1020 1560 0 0 {name=l154 lab=x}
C {lab_pin.sym} 1060 1530 0 1 {name=l155 lab=spx}
C {lab_pin.sym} 1060 1560 0 1 {name=l156 lab=vdd}
T {one of six units, low overdrive for swing} 1000 1620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1560 0 0 {name=MPX5 w=20u l=6u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1580 1590 0 1 {name=l157 lab=px}
C {lab_pin.sym} 1540 1560 0 0 {name=l158 lab=x}
C {lab_pin.sym} 1580 1530 0 1 {name=l159 lab=spx}
C {lab_pin.sym} 1580 1560 0 1 {name=l160 lab=vdd}
T {one of six units, low overdrive for swing} 1520 1620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 1560 0 0 {name=MPX6 w=20u l=6u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2100 1590 0 1 {name=l161 lab=px}
C {lab_pin.sym} 2060 1560 0 0 {name=l162 lab=x}
C {lab_pin.sym} 2100 1530 0 1 {name=l163 lab=spx}
C {lab_pin.sym} 2100 1560 0 1 {name=l164 lab=vdd}
T {one of six units, low overdrive for swing} 2040 1620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 1560 0 0 {name=MPO1 w=20u l=6u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2620 1590 0 1 {name=l165 lab=po}
C {lab_pin.sym} 2580 1560 0 0 {name=l166 lab=x}
C {lab_pin.sym} 2620 1530 0 1 {name=l167 lab=spo}
C {lab_pin.sym} 2620 1560 0 1 {name=l168 lab=vdd}
T {matched to MPX1} 2560 1620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1820 0 0 {name=MPO2 w=20u l=6u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 1850 0 1 {name=l169 lab=po}
C {lab_pin.sym} -20 1820 0 0 {name=l170 lab=x}
C {lab_pin.sym} 20 1790 0 1 {name=l171 lab=spo}
C {lab_pin.sym} 20 1820 0 1 {name=l172 lab=vdd}
T {matched to MPX2} -40 1880 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1820 0 0 {name=MPO3 w=20u l=6u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 540 1850 0 1 {name=l173 lab=po}
C {lab_pin.sym} 500 1820 0 0 {name=l174 lab=x}
C {lab_pin.sym} 540 1790 0 1 {name=l175 lab=spo}
C {lab_pin.sym} 540 1820 0 1 {name=l176 lab=vdd}
T {matched to MPX3} 480 1880 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1820 0 0 {name=MPO4 w=20u l=6u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1060 1850 0 1 {name=l177 lab=po}
C {lab_pin.sym} 1020 1820 0 0 {name=l178 lab=x}
C {lab_pin.sym} 1060 1790 0 1 {name=l179 lab=spo}
C {lab_pin.sym} 1060 1820 0 1 {name=l180 lab=vdd}
T {matched to MPX4} 1000 1880 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1820 0 0 {name=MPO5 w=20u l=6u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1580 1850 0 1 {name=l181 lab=po}
C {lab_pin.sym} 1540 1820 0 0 {name=l182 lab=x}
C {lab_pin.sym} 1580 1790 0 1 {name=l183 lab=spo}
C {lab_pin.sym} 1580 1820 0 1 {name=l184 lab=vdd}
T {matched to MPX5} 1520 1880 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 1820 0 0 {name=MPO6 w=20u l=6u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2100 1850 0 1 {name=l185 lab=po}
C {lab_pin.sym} 2060 1820 0 0 {name=l186 lab=x}
C {lab_pin.sym} 2100 1790 0 1 {name=l187 lab=spo}
C {lab_pin.sym} 2100 1820 0 1 {name=l188 lab=vdd}
T {matched to MPX6} 2040 1880 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 1820 0 0 {name=MQX w=240u l=1u ng=12 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2620 1850 0 1 {name=l189 lab=x}
C {lab_pin.sym} 2580 1820 0 0 {name=l190 lab=pcas}
C {lab_pin.sym} 2620 1790 0 1 {name=l191 lab=px}
C {lab_pin.sym} 2620 1820 0 1 {name=l192 lab=vdd}
T {cascode, 60 uA} 2560 1880 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2080 0 0 {name=MQO w=240u l=1u ng=12 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 2110 0 1 {name=l193 lab=out1}
C {lab_pin.sym} -20 2080 0 0 {name=l194 lab=pcas}
C {lab_pin.sym} 20 2050 0 1 {name=l195 lab=po}
C {lab_pin.sym} 20 2080 0 1 {name=l196 lab=vdd}
T {cascode, 60 uA} -40 2140 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 520 2080 0 0 {name=RSA w=1u l=38u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 520 2050 0 0 {name=l197 lab=sa}
C {lab_pin.sym} 520 2110 0 0 {name=l198 lab=vss}
T {one unit at 20 uA} 480 2140 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1040 2080 0 0 {name=RSB w=1u l=38u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1040 2050 0 0 {name=l199 lab=sb}
C {lab_pin.sym} 1040 2110 0 0 {name=l200 lab=vss}
T {one unit at 20 uA} 1000 2140 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1560 2080 0 0 {name=RSOA w=1u l=38u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1560 2050 0 0 {name=l201 lab=soa}
C {lab_pin.sym} 1560 2110 0 0 {name=l202 lab=vss}
T {three units in parallel at 60 uA} 1520 2140 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2080 2080 0 0 {name=RSOB w=1u l=38u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2080 2050 0 0 {name=l203 lab=soa}
C {lab_pin.sym} 2080 2110 0 0 {name=l204 lab=vss}
T {three units in parallel at 60 uA} 2040 2140 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2600 2080 0 0 {name=RSOC w=1u l=38u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2600 2050 0 0 {name=l205 lab=soa}
C {lab_pin.sym} 2600 2110 0 0 {name=l206 lab=vss}
T {three units in parallel at 60 uA} 2560 2140 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 2340 0 0 {name=RSOD w=1u l=38u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 0 2310 0 0 {name=l207 lab=sob}
C {lab_pin.sym} 0 2370 0 0 {name=l208 lab=vss}
T {three units in parallel at 60 uA} -40 2400 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 520 2340 0 0 {name=RSOE w=1u l=38u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 520 2310 0 0 {name=l209 lab=sob}
C {lab_pin.sym} 520 2370 0 0 {name=l210 lab=vss}
T {three units in parallel at 60 uA} 480 2400 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1040 2340 0 0 {name=RSOF w=1u l=38u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1040 2310 0 0 {name=l211 lab=sob}
C {lab_pin.sym} 1040 2370 0 0 {name=l212 lab=vss}
T {three units in parallel at 60 uA} 1000 2400 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1560 2340 0 0 {name=RSPA w=1u l=38u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1560 2310 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 1560 2370 0 0 {name=l214 lab=spx}
T {three units in parallel at 60 uA} 1520 2400 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2080 2340 0 0 {name=RSPB w=1u l=38u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2080 2310 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 2080 2370 0 0 {name=l216 lab=spx}
T {three units in parallel at 60 uA} 2040 2400 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2600 2340 0 0 {name=RSPC w=1u l=38u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2600 2310 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 2600 2370 0 0 {name=l218 lab=spx}
T {three units in parallel at 60 uA} 2560 2400 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 2600 0 0 {name=RSPD w=1u l=38u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 0 2570 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 0 2630 0 0 {name=l220 lab=spo}
T {three units in parallel at 60 uA} -40 2660 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 520 2600 0 0 {name=RSPE w=1u l=38u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 520 2570 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 520 2630 0 0 {name=l222 lab=spo}
T {three units in parallel at 60 uA} 480 2660 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1040 2600 0 0 {name=RSPF w=1u l=38u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1040 2570 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 1040 2630 0 0 {name=l224 lab=spo}
T {three units in parallel at 60 uA} 1000 2660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 2600 0 0 {name=MBN w=10u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1580 2630 0 1 {name=l225 lab=ncas}
C {lab_pin.sym} 1540 2600 0 0 {name=l226 lab=pbias}
C {lab_pin.sym} 1580 2570 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 1580 2600 0 1 {name=l228 lab=vdd}
T {one bias unit, 5 uA} 1520 2660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 2600 0 0 {name=MRN w=20u l=1u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 2100 2570 0 1 {name=l229 lab=ncas}
C {lab_pin.sym} 2060 2600 0 0 {name=l230 lab=ncas}
C {lab_pin.sym} 2100 2630 0 1 {name=l231 lab=rn}
C {lab_pin.sym} 2100 2600 0 1 {name=l232 lab=vss}
T {cascode replica, 1/12} 2040 2660 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2600 2600 0 0 {name=RRN1 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2600 2570 0 0 {name=l233 lab=rn}
C {lab_pin.sym} 2600 2630 0 0 {name=l234 lab=rrn_1}
T {120 kohm, 0.6 V at 5 uA} 2560 2660 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 2860 0 0 {name=RRN2 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 0 2830 0 0 {name=l235 lab=rrn_1}
C {lab_pin.sym} 0 2890 0 0 {name=l236 lab=rrn_2}
C {sg13g2_pr/rppd.sym} 520 2860 0 0 {name=RRN3 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 520 2830 0 0 {name=l237 lab=rrn_2}
C {lab_pin.sym} 520 2890 0 0 {name=l238 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 2860 0 0 {name=MBP w=5u l=2u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1060 2830 0 1 {name=l239 lab=pcas}
C {lab_pin.sym} 1020 2860 0 0 {name=l240 lab=nbias}
C {lab_pin.sym} 1060 2890 0 1 {name=l241 lab=vss}
C {lab_pin.sym} 1060 2860 0 1 {name=l242 lab=vss}
T {one bias unit, 5 uA} 1000 2920 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 2860 0 0 {name=MRP w=20u l=1u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1580 2890 0 1 {name=l243 lab=pcas}
C {lab_pin.sym} 1540 2860 0 0 {name=l244 lab=pcas}
C {lab_pin.sym} 1580 2830 0 1 {name=l245 lab=rp}
C {lab_pin.sym} 1580 2860 0 1 {name=l246 lab=vdd}
T {cascode replica, 1/12} 1520 2920 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2080 2860 0 0 {name=RRP1 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2080 2830 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 2080 2890 0 0 {name=l248 lab=rrp_1}
T {120 kohm, 0.6 V at 5 uA} 2040 2920 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2600 2860 0 0 {name=RRP2 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2600 2830 0 0 {name=l249 lab=rrp_1}
C {lab_pin.sym} 2600 2890 0 0 {name=l250 lab=rrp_2}
C {sg13g2_pr/rppd.sym} 0 3120 0 0 {name=RRP3 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 0 3090 0 0 {name=l251 lab=rrp_2}
C {lab_pin.sym} 0 3150 0 0 {name=l252 lab=rp}
C {sg13g2_pr/rppd.sym} 520 3120 0 0 {name=RF1 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 520 3090 0 0 {name=l253 lab=fb1}
C {lab_pin.sym} 520 3150 0 0 {name=l254 lab=rf_1}
T {40 kohm units, 0.5 um for low capacitance} 480 3180 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1040 3120 0 0 {name=RF2 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1040 3090 0 0 {name=l255 lab=rf_1}
C {lab_pin.sym} 1040 3150 0 0 {name=l256 lab=rf_2}
C {sg13g2_pr/rppd.sym} 1560 3120 0 0 {name=RF3 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1560 3090 0 0 {name=l257 lab=rf_2}
C {lab_pin.sym} 1560 3150 0 0 {name=l258 lab=rf_3}
C {sg13g2_pr/rppd.sym} 2080 3120 0 0 {name=RF4 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2080 3090 0 0 {name=l259 lab=rf_3}
C {lab_pin.sym} 2080 3150 0 0 {name=l260 lab=rf_4}
C {sg13g2_pr/rppd.sym} 2600 3120 0 0 {name=RF5 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2600 3090 0 0 {name=l261 lab=rf_4}
C {lab_pin.sym} 2600 3150 0 0 {name=l262 lab=rf_5}
C {sg13g2_pr/rppd.sym} 0 3380 0 0 {name=RF6 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 0 3350 0 0 {name=l263 lab=rf_5}
C {lab_pin.sym} 0 3410 0 0 {name=l264 lab=rf_6}
C {sg13g2_pr/rppd.sym} 520 3380 0 0 {name=RF7 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 520 3350 0 0 {name=l265 lab=rf_6}
C {lab_pin.sym} 520 3410 0 0 {name=l266 lab=rf_7}
C {sg13g2_pr/rppd.sym} 1040 3380 0 0 {name=RF8 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1040 3350 0 0 {name=l267 lab=rf_7}
C {lab_pin.sym} 1040 3410 0 0 {name=l268 lab=rf_8}
C {sg13g2_pr/rppd.sym} 1560 3380 0 0 {name=RF9 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1560 3350 0 0 {name=l269 lab=rf_8}
C {lab_pin.sym} 1560 3410 0 0 {name=l270 lab=rf_9}
C {sg13g2_pr/rppd.sym} 2080 3380 0 0 {name=RF10 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2080 3350 0 0 {name=l271 lab=rf_9}
C {lab_pin.sym} 2080 3410 0 0 {name=l272 lab=rf_10}
C {sg13g2_pr/rppd.sym} 2600 3380 0 0 {name=RF11 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2600 3350 0 0 {name=l273 lab=rf_10}
C {lab_pin.sym} 2600 3410 0 0 {name=l274 lab=rf_11}
C {sg13g2_pr/rppd.sym} 0 3640 0 0 {name=RF12 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 0 3610 0 0 {name=l275 lab=rf_11}
C {lab_pin.sym} 0 3670 0 0 {name=l276 lab=rf_12}
C {sg13g2_pr/rppd.sym} 520 3640 0 0 {name=RF13 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 520 3610 0 0 {name=l277 lab=rf_12}
C {lab_pin.sym} 520 3670 0 0 {name=l278 lab=rf_13}
C {sg13g2_pr/rppd.sym} 1040 3640 0 0 {name=RF14 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1040 3610 0 0 {name=l279 lab=rf_13}
C {lab_pin.sym} 1040 3670 0 0 {name=l280 lab=rf_14}
C {sg13g2_pr/rppd.sym} 1560 3640 0 0 {name=RF15 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1560 3610 0 0 {name=l281 lab=rf_14}
C {lab_pin.sym} 1560 3670 0 0 {name=l282 lab=rf_15}
C {sg13g2_pr/rppd.sym} 2080 3640 0 0 {name=RF16 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2080 3610 0 0 {name=l283 lab=rf_15}
C {lab_pin.sym} 2080 3670 0 0 {name=l284 lab=rf_16}
C {sg13g2_pr/rppd.sym} 2600 3640 0 0 {name=RF17 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2600 3610 0 0 {name=l285 lab=rf_16}
C {lab_pin.sym} 2600 3670 0 0 {name=l286 lab=rf_17}
C {sg13g2_pr/rppd.sym} 0 3900 0 0 {name=RF18 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 0 3870 0 0 {name=l287 lab=rf_17}
C {lab_pin.sym} 0 3930 0 0 {name=l288 lab=rf_18}
C {sg13g2_pr/rppd.sym} 520 3900 0 0 {name=RF19 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 520 3870 0 0 {name=l289 lab=rf_18}
C {lab_pin.sym} 520 3930 0 0 {name=l290 lab=rf_19}
C {sg13g2_pr/rppd.sym} 1040 3900 0 0 {name=RF20 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1040 3870 0 0 {name=l291 lab=rf_19}
C {lab_pin.sym} 1040 3930 0 0 {name=l292 lab=rf_20}
C {sg13g2_pr/rppd.sym} 1560 3900 0 0 {name=RF21 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1560 3870 0 0 {name=l293 lab=rf_20}
C {lab_pin.sym} 1560 3930 0 0 {name=l294 lab=rf_21}
C {sg13g2_pr/rppd.sym} 2080 3900 0 0 {name=RF22 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2080 3870 0 0 {name=l295 lab=rf_21}
C {lab_pin.sym} 2080 3930 0 0 {name=l296 lab=rf_22}
C {sg13g2_pr/rppd.sym} 2600 3900 0 0 {name=RF23 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2600 3870 0 0 {name=l297 lab=rf_22}
C {lab_pin.sym} 2600 3930 0 0 {name=l298 lab=rf_23}
C {sg13g2_pr/rppd.sym} 0 4160 0 0 {name=RF24 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 0 4130 0 0 {name=l299 lab=rf_23}
C {lab_pin.sym} 0 4190 0 0 {name=l300 lab=rf_24}
C {sg13g2_pr/rppd.sym} 520 4160 0 0 {name=RF25 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 520 4130 0 0 {name=l301 lab=rf_24}
C {lab_pin.sym} 520 4190 0 0 {name=l302 lab=rf_25}
C {sg13g2_pr/rppd.sym} 1040 4160 0 0 {name=RF26 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1040 4130 0 0 {name=l303 lab=rf_25}
C {lab_pin.sym} 1040 4190 0 0 {name=l304 lab=rf_26}
C {sg13g2_pr/rppd.sym} 1560 4160 0 0 {name=RF27 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1560 4130 0 0 {name=l305 lab=rf_26}
C {lab_pin.sym} 1560 4190 0 0 {name=l306 lab=rf_27}
C {sg13g2_pr/rppd.sym} 2080 4160 0 0 {name=RF28 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2080 4130 0 0 {name=l307 lab=rf_27}
C {lab_pin.sym} 2080 4190 0 0 {name=l308 lab=rf_28}
C {sg13g2_pr/rppd.sym} 2600 4160 0 0 {name=RF29 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2600 4130 0 0 {name=l309 lab=rf_28}
C {lab_pin.sym} 2600 4190 0 0 {name=l310 lab=rf_29}
C {sg13g2_pr/rppd.sym} 0 4420 0 0 {name=RF30 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 0 4390 0 0 {name=l311 lab=rf_29}
C {lab_pin.sym} 0 4450 0 0 {name=l312 lab=rf_30}
C {sg13g2_pr/rppd.sym} 520 4420 0 0 {name=RF31 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 520 4390 0 0 {name=l313 lab=rf_30}
C {lab_pin.sym} 520 4450 0 0 {name=l314 lab=inn}
C {sg13g2_pr/rppd.sym} 1040 4420 0 0 {name=RG w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1040 4390 0 0 {name=l315 lab=inn}
C {lab_pin.sym} 1040 4450 0 0 {name=l316 lab=ref}
T {same unit as Rf1} 1000 4480 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1560 4420 0 0 {name=RD1 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1560 4390 0 0 {name=l317 lab=vss}
C {lab_pin.sym} 1560 4450 0 0 {name=l318 lab=vss}
T {array end dummy} 1520 4480 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2080 4420 0 0 {name=RD2 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2080 4390 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 2080 4450 0 0 {name=l320 lab=vss}
T {array end dummy} 2040 4480 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2600 4420 0 0 {name=CF w=14u l=14u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2600 4390 0 0 {name=l321 lab=fb1}
C {lab_pin.sym} 2600 4450 0 0 {name=l322 lab=inn}
T {lead, Cf Rf = Cin Rg} 2560 4480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4680 0 0 {name=CC1 w=500u l=10u ng=20 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 4650 0 1 {name=l323 lab=vss}
C {lab_pin.sym} -20 4680 0 0 {name=l324 lab=out1}
C {lab_pin.sym} 20 4710 0 1 {name=l325 lab=vss}
C {lab_pin.sym} 20 4680 0 1 {name=l326 lab=vss}
T {half the MOS load, sets the crossover, 10 um for low series R} -40 4740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 4680 0 0 {name=CC2 w=500u l=10u ng=20 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 540 4650 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 500 4680 0 0 {name=l328 lab=out1}
C {lab_pin.sym} 540 4710 0 1 {name=l329 lab=vss}
C {lab_pin.sym} 540 4680 0 1 {name=l330 lab=vss}
T {half the MOS load, 25 um fingers keep every channel within 20 um of a tie} 480 4740 0 0 0.25 0.25 {}
