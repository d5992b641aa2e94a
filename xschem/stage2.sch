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
C {sg13g2_pr/rppd.sym} 520 520 0 0 {name=RF1 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 520 490 0 0 {name=l53 lab=fb2}
C {lab_pin.sym} 520 550 0 0 {name=l54 lab=rf_1}
T {20 kohm units, same load as 31 units of 40 kohm} 480 580 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1040 520 0 0 {name=RF2 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1040 490 0 0 {name=l55 lab=rf_1}
C {lab_pin.sym} 1040 550 0 0 {name=l56 lab=rf_2}
C {sg13g2_pr/rppd.sym} 1560 520 0 0 {name=RF3 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1560 490 0 0 {name=l57 lab=rf_2}
C {lab_pin.sym} 1560 550 0 0 {name=l58 lab=rf_3}
C {sg13g2_pr/rppd.sym} 2080 520 0 0 {name=RF4 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2080 490 0 0 {name=l59 lab=rf_3}
C {lab_pin.sym} 2080 550 0 0 {name=l60 lab=rf_4}
C {sg13g2_pr/rppd.sym} 2600 520 0 0 {name=RF5 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2600 490 0 0 {name=l61 lab=rf_4}
C {lab_pin.sym} 2600 550 0 0 {name=l62 lab=rf_5}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=RF6 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 0 750 0 0 {name=l63 lab=rf_5}
C {lab_pin.sym} 0 810 0 0 {name=l64 lab=rf_6}
C {sg13g2_pr/rppd.sym} 520 780 0 0 {name=RF7 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 520 750 0 0 {name=l65 lab=rf_6}
C {lab_pin.sym} 520 810 0 0 {name=l66 lab=rf_7}
C {sg13g2_pr/rppd.sym} 1040 780 0 0 {name=RF8 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1040 750 0 0 {name=l67 lab=rf_7}
C {lab_pin.sym} 1040 810 0 0 {name=l68 lab=rf_8}
C {sg13g2_pr/rppd.sym} 1560 780 0 0 {name=RF9 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1560 750 0 0 {name=l69 lab=rf_8}
C {lab_pin.sym} 1560 810 0 0 {name=l70 lab=rf_9}
C {sg13g2_pr/rppd.sym} 2080 780 0 0 {name=RF10 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2080 750 0 0 {name=l71 lab=rf_9}
C {lab_pin.sym} 2080 810 0 0 {name=l72 lab=rf_10}
C {sg13g2_pr/rppd.sym} 2600 780 0 0 {name=RF11 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2600 750 0 0 {name=l73 lab=rf_10}
C {lab_pin.sym} 2600 810 0 0 {name=l74 lab=rf_11}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=RF12 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 0 1010 0 0 {name=l75 lab=rf_11}
C {lab_pin.sym} 0 1070 0 0 {name=l76 lab=rf_12}
C {sg13g2_pr/rppd.sym} 520 1040 0 0 {name=RF13 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 520 1010 0 0 {name=l77 lab=rf_12}
C {lab_pin.sym} 520 1070 0 0 {name=l78 lab=rf_13}
C {sg13g2_pr/rppd.sym} 1040 1040 0 0 {name=RF14 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1040 1010 0 0 {name=l79 lab=rf_13}
C {lab_pin.sym} 1040 1070 0 0 {name=l80 lab=rf_14}
C {sg13g2_pr/rppd.sym} 1560 1040 0 0 {name=RF15 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1560 1010 0 0 {name=l81 lab=rf_14}
C {lab_pin.sym} 1560 1070 0 0 {name=l82 lab=rf_15}
C {sg13g2_pr/rppd.sym} 2080 1040 0 0 {name=RF16 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2080 1010 0 0 {name=l83 lab=rf_15}
C {lab_pin.sym} 2080 1070 0 0 {name=l84 lab=rf_16}
C {sg13g2_pr/rppd.sym} 2600 1040 0 0 {name=RF17 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2600 1010 0 0 {name=l85 lab=rf_16}
C {lab_pin.sym} 2600 1070 0 0 {name=l86 lab=rf_17}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=RF18 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 0 1270 0 0 {name=l87 lab=rf_17}
C {lab_pin.sym} 0 1330 0 0 {name=l88 lab=rf_18}
C {sg13g2_pr/rppd.sym} 520 1300 0 0 {name=RF19 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 520 1270 0 0 {name=l89 lab=rf_18}
C {lab_pin.sym} 520 1330 0 0 {name=l90 lab=rf_19}
C {sg13g2_pr/rppd.sym} 1040 1300 0 0 {name=RF20 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1040 1270 0 0 {name=l91 lab=rf_19}
C {lab_pin.sym} 1040 1330 0 0 {name=l92 lab=rf_20}
C {sg13g2_pr/rppd.sym} 1560 1300 0 0 {name=RF21 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1560 1270 0 0 {name=l93 lab=rf_20}
C {lab_pin.sym} 1560 1330 0 0 {name=l94 lab=rf_21}
C {sg13g2_pr/rppd.sym} 2080 1300 0 0 {name=RF22 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2080 1270 0 0 {name=l95 lab=rf_21}
C {lab_pin.sym} 2080 1330 0 0 {name=l96 lab=rf_22}
C {sg13g2_pr/rppd.sym} 2600 1300 0 0 {name=RF23 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2600 1270 0 0 {name=l97 lab=rf_22}
C {lab_pin.sym} 2600 1330 0 0 {name=l98 lab=rf_23}
C {sg13g2_pr/rppd.sym} 0 1560 0 0 {name=RF24 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 0 1530 0 0 {name=l99 lab=rf_23}
C {lab_pin.sym} 0 1590 0 0 {name=l100 lab=rf_24}
C {sg13g2_pr/rppd.sym} 520 1560 0 0 {name=RF25 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 520 1530 0 0 {name=l101 lab=rf_24}
C {lab_pin.sym} 520 1590 0 0 {name=l102 lab=rf_25}
C {sg13g2_pr/rppd.sym} 1040 1560 0 0 {name=RF26 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1040 1530 0 0 {name=l103 lab=rf_25}
C {lab_pin.sym} 1040 1590 0 0 {name=l104 lab=rf_26}
C {sg13g2_pr/rppd.sym} 1560 1560 0 0 {name=RF27 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1560 1530 0 0 {name=l105 lab=rf_26}
C {lab_pin.sym} 1560 1590 0 0 {name=l106 lab=rf_27}
C {sg13g2_pr/rppd.sym} 2080 1560 0 0 {name=RF28 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2080 1530 0 0 {name=l107 lab=rf_27}
C {lab_pin.sym} 2080 1590 0 0 {name=l108 lab=rf_28}
C {sg13g2_pr/rppd.sym} 2600 1560 0 0 {name=RF29 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2600 1530 0 0 {name=l109 lab=rf_28}
C {lab_pin.sym} 2600 1590 0 0 {name=l110 lab=rf_29}
C {sg13g2_pr/rppd.sym} 0 1820 0 0 {name=RF30 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 0 1790 0 0 {name=l111 lab=rf_29}
C {lab_pin.sym} 0 1850 0 0 {name=l112 lab=rf_30}
C {sg13g2_pr/rppd.sym} 520 1820 0 0 {name=RF31 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 520 1790 0 0 {name=l113 lab=rf_30}
C {lab_pin.sym} 520 1850 0 0 {name=l114 lab=rf_31}
C {sg13g2_pr/rppd.sym} 1040 1820 0 0 {name=RF32 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1040 1790 0 0 {name=l115 lab=rf_31}
C {lab_pin.sym} 1040 1850 0 0 {name=l116 lab=rf_32}
C {sg13g2_pr/rppd.sym} 1560 1820 0 0 {name=RF33 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1560 1790 0 0 {name=l117 lab=rf_32}
C {lab_pin.sym} 1560 1850 0 0 {name=l118 lab=rf_33}
C {sg13g2_pr/rppd.sym} 2080 1820 0 0 {name=RF34 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2080 1790 0 0 {name=l119 lab=rf_33}
C {lab_pin.sym} 2080 1850 0 0 {name=l120 lab=rf_34}
C {sg13g2_pr/rppd.sym} 2600 1820 0 0 {name=RF35 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2600 1790 0 0 {name=l121 lab=rf_34}
C {lab_pin.sym} 2600 1850 0 0 {name=l122 lab=rf_35}
C {sg13g2_pr/rppd.sym} 0 2080 0 0 {name=RF36 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 0 2050 0 0 {name=l123 lab=rf_35}
C {lab_pin.sym} 0 2110 0 0 {name=l124 lab=rf_36}
C {sg13g2_pr/rppd.sym} 520 2080 0 0 {name=RF37 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 520 2050 0 0 {name=l125 lab=rf_36}
C {lab_pin.sym} 520 2110 0 0 {name=l126 lab=rf_37}
C {sg13g2_pr/rppd.sym} 1040 2080 0 0 {name=RF38 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1040 2050 0 0 {name=l127 lab=rf_37}
C {lab_pin.sym} 1040 2110 0 0 {name=l128 lab=rf_38}
C {sg13g2_pr/rppd.sym} 1560 2080 0 0 {name=RF39 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1560 2050 0 0 {name=l129 lab=rf_38}
C {lab_pin.sym} 1560 2110 0 0 {name=l130 lab=rf_39}
C {sg13g2_pr/rppd.sym} 2080 2080 0 0 {name=RF40 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2080 2050 0 0 {name=l131 lab=rf_39}
C {lab_pin.sym} 2080 2110 0 0 {name=l132 lab=rf_40}
C {sg13g2_pr/rppd.sym} 2600 2080 0 0 {name=RF41 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2600 2050 0 0 {name=l133 lab=rf_40}
C {lab_pin.sym} 2600 2110 0 0 {name=l134 lab=rf_41}
C {sg13g2_pr/rppd.sym} 0 2340 0 0 {name=RF42 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 0 2310 0 0 {name=l135 lab=rf_41}
C {lab_pin.sym} 0 2370 0 0 {name=l136 lab=rf_42}
C {sg13g2_pr/rppd.sym} 520 2340 0 0 {name=RF43 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 520 2310 0 0 {name=l137 lab=rf_42}
C {lab_pin.sym} 520 2370 0 0 {name=l138 lab=rf_43}
C {sg13g2_pr/rppd.sym} 1040 2340 0 0 {name=RF44 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1040 2310 0 0 {name=l139 lab=rf_43}
C {lab_pin.sym} 1040 2370 0 0 {name=l140 lab=rf_44}
C {sg13g2_pr/rppd.sym} 1560 2340 0 0 {name=RF45 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1560 2310 0 0 {name=l141 lab=rf_44}
C {lab_pin.sym} 1560 2370 0 0 {name=l142 lab=rf_45}
C {sg13g2_pr/rppd.sym} 2080 2340 0 0 {name=RF46 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2080 2310 0 0 {name=l143 lab=rf_45}
C {lab_pin.sym} 2080 2370 0 0 {name=l144 lab=rf_46}
C {sg13g2_pr/rppd.sym} 2600 2340 0 0 {name=RF47 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2600 2310 0 0 {name=l145 lab=rf_46}
C {lab_pin.sym} 2600 2370 0 0 {name=l146 lab=rf_47}
C {sg13g2_pr/rppd.sym} 0 2600 0 0 {name=RF48 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 0 2570 0 0 {name=l147 lab=rf_47}
C {lab_pin.sym} 0 2630 0 0 {name=l148 lab=rf_48}
C {sg13g2_pr/rppd.sym} 520 2600 0 0 {name=RF49 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 520 2570 0 0 {name=l149 lab=rf_48}
C {lab_pin.sym} 520 2630 0 0 {name=l150 lab=rf_49}
C {sg13g2_pr/rppd.sym} 1040 2600 0 0 {name=RF50 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1040 2570 0 0 {name=l151 lab=rf_49}
C {lab_pin.sym} 1040 2630 0 0 {name=l152 lab=rf_50}
C {sg13g2_pr/rppd.sym} 1560 2600 0 0 {name=RF51 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1560 2570 0 0 {name=l153 lab=rf_50}
C {lab_pin.sym} 1560 2630 0 0 {name=l154 lab=rf_51}
C {sg13g2_pr/rppd.sym} 2080 2600 0 0 {name=RF52 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2080 2570 0 0 {name=l155 lab=rf_51}
C {lab_pin.sym} 2080 2630 0 0 {name=l156 lab=rf_52}
C {sg13g2_pr/rppd.sym} 2600 2600 0 0 {name=RF53 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2600 2570 0 0 {name=l157 lab=rf_52}
C {lab_pin.sym} 2600 2630 0 0 {name=l158 lab=rf_53}
C {sg13g2_pr/rppd.sym} 0 2860 0 0 {name=RF54 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 0 2830 0 0 {name=l159 lab=rf_53}
C {lab_pin.sym} 0 2890 0 0 {name=l160 lab=rf_54}
C {sg13g2_pr/rppd.sym} 520 2860 0 0 {name=RF55 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 520 2830 0 0 {name=l161 lab=rf_54}
C {lab_pin.sym} 520 2890 0 0 {name=l162 lab=rf_55}
C {sg13g2_pr/rppd.sym} 1040 2860 0 0 {name=RF56 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1040 2830 0 0 {name=l163 lab=rf_55}
C {lab_pin.sym} 1040 2890 0 0 {name=l164 lab=rf_56}
C {sg13g2_pr/rppd.sym} 1560 2860 0 0 {name=RF57 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1560 2830 0 0 {name=l165 lab=rf_56}
C {lab_pin.sym} 1560 2890 0 0 {name=l166 lab=rf_57}
C {sg13g2_pr/rppd.sym} 2080 2860 0 0 {name=RF58 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2080 2830 0 0 {name=l167 lab=rf_57}
C {lab_pin.sym} 2080 2890 0 0 {name=l168 lab=rf_58}
C {sg13g2_pr/rppd.sym} 2600 2860 0 0 {name=RF59 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2600 2830 0 0 {name=l169 lab=rf_58}
C {lab_pin.sym} 2600 2890 0 0 {name=l170 lab=rf_59}
C {sg13g2_pr/rppd.sym} 0 3120 0 0 {name=RF60 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 0 3090 0 0 {name=l171 lab=rf_59}
C {lab_pin.sym} 0 3150 0 0 {name=l172 lab=rf_60}
C {sg13g2_pr/rppd.sym} 520 3120 0 0 {name=RF61 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 520 3090 0 0 {name=l173 lab=rf_60}
C {lab_pin.sym} 520 3150 0 0 {name=l174 lab=rf_61}
C {sg13g2_pr/rppd.sym} 1040 3120 0 0 {name=RF62 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1040 3090 0 0 {name=l175 lab=rf_61}
C {lab_pin.sym} 1040 3150 0 0 {name=l176 lab=rf_62}
C {sg13g2_pr/rppd.sym} 1560 3120 0 0 {name=RF63 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1560 3090 0 0 {name=l177 lab=rf_62}
C {lab_pin.sym} 1560 3150 0 0 {name=l178 lab=inn}
C {sg13g2_pr/rppd.sym} 2080 3120 0 0 {name=RG1 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2080 3090 0 0 {name=l179 lab=inn}
C {lab_pin.sym} 2080 3150 0 0 {name=l180 lab=rg_1}
T {same unit as Rf2} 2040 3180 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2600 3120 0 0 {name=RG2 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2600 3090 0 0 {name=l181 lab=rg_1}
C {lab_pin.sym} 2600 3150 0 0 {name=l182 lab=ref}
C {sg13g2_pr/rppd.sym} 0 3380 0 0 {name=RD1 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 0 3350 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 0 3410 0 0 {name=l184 lab=vss}
T {array end dummy} -40 3440 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 520 3380 0 0 {name=RD2 w=0.5u l=38.5u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 520 3350 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 520 3410 0 0 {name=l186 lab=vss}
T {array end dummy} 480 3440 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1040 3380 0 0 {name=CF w=8u l=8u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1040 3350 0 0 {name=l187 lab=fb2}
C {lab_pin.sym} 1040 3410 0 0 {name=l188 lab=inn}
T {lead, Cf Rf = Cin Rg} 1000 3440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 3380 0 0 {name=CC w=400u l=10u ng=40 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1580 3350 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 1540 3380 0 0 {name=l190 lab=out2}
C {lab_pin.sym} 1580 3410 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 1580 3380 0 1 {name=l192 lab=vss}
T {MOS load beside the 10 pF to 12 pF, 10 um for low series R} 1520 3440 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2080 3380 0 0 {name=CWT C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2080 3350 0 0 {name=l193 lab=tail}
C {lab_pin.sym} 2080 3410 0 0 {name=l194 lab=vdd}
T {pair source bus} 2040 3440 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2600 3380 0 0 {name=CWA C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2600 3350 0 0 {name=l195 lab=a}
C {lab_pin.sym} 2600 3410 0 0 {name=l196 lab=vss}
T {mirror node} 2560 3440 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 3640 0 0 {name=CWB C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 3610 0 0 {name=l197 lab=b}
C {lab_pin.sym} 0 3670 0 0 {name=l198 lab=vss}
T {mirror node} -40 3700 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 520 3640 0 0 {name=CWX C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 520 3610 0 0 {name=l199 lab=x}
C {lab_pin.sym} 520 3670 0 0 {name=l200 lab=vss}
T {mirror node} 480 3700 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1040 3640 0 0 {name=CWO C=50f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1040 3610 0 0 {name=l201 lab=out2}
C {lab_pin.sym} 1040 3670 0 0 {name=l202 lab=vss}
T {output to the pad} 1000 3700 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1560 3640 0 0 {name=CWN C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1560 3610 0 0 {name=l203 lab=inn}
C {lab_pin.sym} 1560 3670 0 0 {name=l204 lab=vss}
T {feedback tap} 1520 3700 0 0 0.25 0.25 {}
