v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage2  (typed by xschem/draw.py from stage2.list)} 0 -300 0 0 0.6 0.6 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=pbias}
C {ipin.sym} -300 120 0 0 {name=p4 lab=ncas}
C {ipin.sym} -300 160 0 0 {name=p5 lab=pcas}
C {ipin.sym} -300 200 0 0 {name=p6 lab=inp}
C {iopin.sym} -300 240 0 0 {name=p7 lab=ref}
C {opin.sym} -300 280 0 0 {name=p8 lab=out2}
C {ipin.sym} -300 320 0 0 {name=p9 lab=fb2}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MT w=80u l=2u ng=8 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {eight bias units, 40 uA} -40 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MP w=600u l=1u ng=6 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 540 30 0 1 {name=l5 lab=b}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 540 -30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=tail}
T {gm2 above 0.45 mS in weak inversion} 480 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MM w=600u l=1u ng=6 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1060 30 0 1 {name=l9 lab=a}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 1060 -30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=tail}
T {matched to MP} 1000 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=MDA w=40u l=8u ng=4 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1580 -30 0 1 {name=l13 lab=a}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=a}
C {lab_pin.sym} 1580 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=l16 lab=vss}
T {diode, long for matching} 1520 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 0 0 0 {name=MDB w=40u l=8u ng=4 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 2100 -30 0 1 {name=l17 lab=b}
C {lab_pin.sym} 2060 0 0 0 {name=l18 lab=b}
C {lab_pin.sym} 2100 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 2100 0 0 1 {name=l20 lab=vss}
T {diode, long for matching} 2040 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 0 0 0 {name=MOA w=120u l=8u ng=12 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 2620 -30 0 1 {name=l21 lab=ca}
C {lab_pin.sym} 2580 0 0 0 {name=l22 lab=a}
C {lab_pin.sym} 2620 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2620 0 0 1 {name=l24 lab=vss}
T {three diode copies, B = 3} 2560 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MOB w=120u l=8u ng=12 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=cb}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=b}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=vss}
T {three diode copies, B = 3} -40 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 260 0 0 {name=MCA w=240u l=1u ng=12 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 540 230 0 1 {name=l29 lab=x}
C {lab_pin.sym} 500 260 0 0 {name=l30 lab=ncas}
C {lab_pin.sym} 540 290 0 1 {name=l31 lab=ca}
C {lab_pin.sym} 540 260 0 1 {name=l32 lab=vss}
T {cascode at bias density, 60 uA} 480 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 260 0 0 {name=MCB w=240u l=1u ng=12 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1060 230 0 1 {name=l33 lab=out2}
C {lab_pin.sym} 1020 260 0 0 {name=l34 lab=ncas}
C {lab_pin.sym} 1060 290 0 1 {name=l35 lab=cb}
C {lab_pin.sym} 1060 260 0 1 {name=l36 lab=vss}
T {cascode at bias density, 60 uA} 1000 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 260 0 0 {name=MPX w=120u l=6u ng=12 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1580 290 0 1 {name=l37 lab=px}
C {lab_pin.sym} 1540 260 0 0 {name=l38 lab=x}
C {lab_pin.sym} 1580 230 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1580 260 0 1 {name=l40 lab=vdd}
T {low overdrive for swing} 1520 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 260 0 0 {name=MPO w=120u l=6u ng=12 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2100 290 0 1 {name=l41 lab=po}
C {lab_pin.sym} 2060 260 0 0 {name=l42 lab=x}
C {lab_pin.sym} 2100 230 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 2100 260 0 1 {name=l44 lab=vdd}
T {matched to MPX} 2040 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 260 0 0 {name=MQX w=240u l=1u ng=12 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2620 290 0 1 {name=l45 lab=x}
C {lab_pin.sym} 2580 260 0 0 {name=l46 lab=pcas}
C {lab_pin.sym} 2620 230 0 1 {name=l47 lab=px}
C {lab_pin.sym} 2620 260 0 1 {name=l48 lab=vdd}
T {cascode at bias density, 60 uA} 2560 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MQO w=240u l=1u ng=12 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 550 0 1 {name=l49 lab=out2}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=pcas}
C {lab_pin.sym} 20 490 0 1 {name=l51 lab=po}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=vdd}
T {cascode at bias density, 60 uA} -40 580 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 520 520 0 0 {name=RF1 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 520 490 0 0 {name=l53 lab=fb2}
C {lab_pin.sym} 520 550 0 0 {name=l54 lab=rf_1}
T {40 kohm units, 0.5 um for low capacitance} 480 580 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1040 520 0 0 {name=RF2 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1040 490 0 0 {name=l55 lab=rf_1}
C {lab_pin.sym} 1040 550 0 0 {name=l56 lab=rf_2}
C {sg13g2_pr/rppd.sym} 1560 520 0 0 {name=RF3 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1560 490 0 0 {name=l57 lab=rf_2}
C {lab_pin.sym} 1560 550 0 0 {name=l58 lab=rf_3}
C {sg13g2_pr/rppd.sym} 2080 520 0 0 {name=RF4 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2080 490 0 0 {name=l59 lab=rf_3}
C {lab_pin.sym} 2080 550 0 0 {name=l60 lab=rf_4}
C {sg13g2_pr/rppd.sym} 2600 520 0 0 {name=RF5 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2600 490 0 0 {name=l61 lab=rf_4}
C {lab_pin.sym} 2600 550 0 0 {name=l62 lab=rf_5}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=RF6 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 0 750 0 0 {name=l63 lab=rf_5}
C {lab_pin.sym} 0 810 0 0 {name=l64 lab=rf_6}
C {sg13g2_pr/rppd.sym} 520 780 0 0 {name=RF7 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 520 750 0 0 {name=l65 lab=rf_6}
C {lab_pin.sym} 520 810 0 0 {name=l66 lab=rf_7}
C {sg13g2_pr/rppd.sym} 1040 780 0 0 {name=RF8 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1040 750 0 0 {name=l67 lab=rf_7}
C {lab_pin.sym} 1040 810 0 0 {name=l68 lab=rf_8}
C {sg13g2_pr/rppd.sym} 1560 780 0 0 {name=RF9 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1560 750 0 0 {name=l69 lab=rf_8}
C {lab_pin.sym} 1560 810 0 0 {name=l70 lab=rf_9}
C {sg13g2_pr/rppd.sym} 2080 780 0 0 {name=RF10 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2080 750 0 0 {name=l71 lab=rf_9}
C {lab_pin.sym} 2080 810 0 0 {name=l72 lab=rf_10}
C {sg13g2_pr/rppd.sym} 2600 780 0 0 {name=RF11 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2600 750 0 0 {name=l73 lab=rf_10}
C {lab_pin.sym} 2600 810 0 0 {name=l74 lab=rf_11}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=RF12 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 0 1010 0 0 {name=l75 lab=rf_11}
C {lab_pin.sym} 0 1070 0 0 {name=l76 lab=rf_12}
C {sg13g2_pr/rppd.sym} 520 1040 0 0 {name=RF13 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 520 1010 0 0 {name=l77 lab=rf_12}
C {lab_pin.sym} 520 1070 0 0 {name=l78 lab=rf_13}
C {sg13g2_pr/rppd.sym} 1040 1040 0 0 {name=RF14 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1040 1010 0 0 {name=l79 lab=rf_13}
C {lab_pin.sym} 1040 1070 0 0 {name=l80 lab=rf_14}
C {sg13g2_pr/rppd.sym} 1560 1040 0 0 {name=RF15 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1560 1010 0 0 {name=l81 lab=rf_14}
C {lab_pin.sym} 1560 1070 0 0 {name=l82 lab=rf_15}
C {sg13g2_pr/rppd.sym} 2080 1040 0 0 {name=RF16 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2080 1010 0 0 {name=l83 lab=rf_15}
C {lab_pin.sym} 2080 1070 0 0 {name=l84 lab=rf_16}
C {sg13g2_pr/rppd.sym} 2600 1040 0 0 {name=RF17 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2600 1010 0 0 {name=l85 lab=rf_16}
C {lab_pin.sym} 2600 1070 0 0 {name=l86 lab=rf_17}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=RF18 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 0 1270 0 0 {name=l87 lab=rf_17}
C {lab_pin.sym} 0 1330 0 0 {name=l88 lab=rf_18}
C {sg13g2_pr/rppd.sym} 520 1300 0 0 {name=RF19 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 520 1270 0 0 {name=l89 lab=rf_18}
C {lab_pin.sym} 520 1330 0 0 {name=l90 lab=rf_19}
C {sg13g2_pr/rppd.sym} 1040 1300 0 0 {name=RF20 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1040 1270 0 0 {name=l91 lab=rf_19}
C {lab_pin.sym} 1040 1330 0 0 {name=l92 lab=rf_20}
C {sg13g2_pr/rppd.sym} 1560 1300 0 0 {name=RF21 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1560 1270 0 0 {name=l93 lab=rf_20}
C {lab_pin.sym} 1560 1330 0 0 {name=l94 lab=rf_21}
C {sg13g2_pr/rppd.sym} 2080 1300 0 0 {name=RF22 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2080 1270 0 0 {name=l95 lab=rf_21}
C {lab_pin.sym} 2080 1330 0 0 {name=l96 lab=rf_22}
C {sg13g2_pr/rppd.sym} 2600 1300 0 0 {name=RF23 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2600 1270 0 0 {name=l97 lab=rf_22}
C {lab_pin.sym} 2600 1330 0 0 {name=l98 lab=rf_23}
C {sg13g2_pr/rppd.sym} 0 1560 0 0 {name=RF24 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 0 1530 0 0 {name=l99 lab=rf_23}
C {lab_pin.sym} 0 1590 0 0 {name=l100 lab=rf_24}
C {sg13g2_pr/rppd.sym} 520 1560 0 0 {name=RF25 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 520 1530 0 0 {name=l101 lab=rf_24}
C {lab_pin.sym} 520 1590 0 0 {name=l102 lab=rf_25}
C {sg13g2_pr/rppd.sym} 1040 1560 0 0 {name=RF26 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1040 1530 0 0 {name=l103 lab=rf_25}
C {lab_pin.sym} 1040 1590 0 0 {name=l104 lab=rf_26}
C {sg13g2_pr/rppd.sym} 1560 1560 0 0 {name=RF27 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1560 1530 0 0 {name=l105 lab=rf_26}
C {lab_pin.sym} 1560 1590 0 0 {name=l106 lab=rf_27}
C {sg13g2_pr/rppd.sym} 2080 1560 0 0 {name=RF28 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2080 1530 0 0 {name=l107 lab=rf_27}
C {lab_pin.sym} 2080 1590 0 0 {name=l108 lab=rf_28}
C {sg13g2_pr/rppd.sym} 2600 1560 0 0 {name=RF29 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2600 1530 0 0 {name=l109 lab=rf_28}
C {lab_pin.sym} 2600 1590 0 0 {name=l110 lab=rf_29}
C {sg13g2_pr/rppd.sym} 0 1820 0 0 {name=RF30 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 0 1790 0 0 {name=l111 lab=rf_29}
C {lab_pin.sym} 0 1850 0 0 {name=l112 lab=rf_30}
C {sg13g2_pr/rppd.sym} 520 1820 0 0 {name=RF31 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 520 1790 0 0 {name=l113 lab=rf_30}
C {lab_pin.sym} 520 1850 0 0 {name=l114 lab=inn}
C {sg13g2_pr/rppd.sym} 1040 1820 0 0 {name=RG w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1040 1790 0 0 {name=l115 lab=inn}
C {lab_pin.sym} 1040 1850 0 0 {name=l116 lab=ref}
T {same unit as Rf2} 1000 1880 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1560 1820 0 0 {name=RD1 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1560 1790 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 1560 1850 0 0 {name=l118 lab=vss}
T {array end dummy} 1520 1880 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2080 1820 0 0 {name=RD2 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2080 1790 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2080 1850 0 0 {name=l120 lab=vss}
T {array end dummy} 2040 1880 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2600 1820 0 0 {name=CF w=8u l=8u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2600 1790 0 0 {name=l121 lab=fb2}
C {lab_pin.sym} 2600 1850 0 0 {name=l122 lab=inn}
T {lead, Cf Rf = Cin Rg} 2560 1880 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2080 0 0 {name=CC w=400u l=10u ng=40 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 2050 0 1 {name=l123 lab=vss}
C {lab_pin.sym} -20 2080 0 0 {name=l124 lab=out2}
C {lab_pin.sym} 20 2110 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 20 2080 0 1 {name=l126 lab=vss}
T {MOS load beside the 10 pF to 12 pF, 10 um for low series R} -40 2140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 520 2080 0 0 {name=CWT C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 520 2050 0 0 {name=l127 lab=tail}
C {lab_pin.sym} 520 2110 0 0 {name=l128 lab=vdd}
T {pair source bus} 480 2140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1040 2080 0 0 {name=CWA C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1040 2050 0 0 {name=l129 lab=a}
C {lab_pin.sym} 1040 2110 0 0 {name=l130 lab=vss}
T {mirror node} 1000 2140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1560 2080 0 0 {name=CWB C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1560 2050 0 0 {name=l131 lab=b}
C {lab_pin.sym} 1560 2110 0 0 {name=l132 lab=vss}
T {mirror node} 1520 2140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2080 2080 0 0 {name=CWX C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2080 2050 0 0 {name=l133 lab=x}
C {lab_pin.sym} 2080 2110 0 0 {name=l134 lab=vss}
T {mirror node} 2040 2140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2600 2080 0 0 {name=CWO C=50f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2600 2050 0 0 {name=l135 lab=out2}
C {lab_pin.sym} 2600 2110 0 0 {name=l136 lab=vss}
T {output to the pad} 2560 2140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 2340 0 0 {name=CWN C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 2310 0 0 {name=l137 lab=inn}
C {lab_pin.sym} 0 2370 0 0 {name=l138 lab=vss}
T {feedback tap} -40 2400 0 0 0.25 0.25 {}
