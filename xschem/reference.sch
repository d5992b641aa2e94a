v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference  (typed by xschem/draw.py from reference.list)} 0 -300 0 0 0.6 0.6 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=nbias}
C {opin.sym} -300 120 0 0 {name=p4 lab=buf}
C {ipin.sym} -300 160 0 0 {name=p5 lab=buf_fb}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RT1 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=rt_1}
T {40 kohm units, matched halves} -40 60 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RT2 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l3 lab=rt_1}
C {lab_pin.sym} 520 30 0 0 {name=l4 lab=rt_2}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=RT3 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l5 lab=rt_2}
C {lab_pin.sym} 1040 30 0 0 {name=l6 lab=rt_3}
C {sg13g2_pr/rppd.sym} 1560 0 0 0 {name=RT4 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1560 -30 0 0 {name=l7 lab=rt_3}
C {lab_pin.sym} 1560 30 0 0 {name=l8 lab=rt_4}
C {sg13g2_pr/rppd.sym} 2080 0 0 0 {name=RT5 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2080 -30 0 0 {name=l9 lab=rt_4}
C {lab_pin.sym} 2080 30 0 0 {name=l10 lab=rt_5}
C {sg13g2_pr/rppd.sym} 2600 0 0 0 {name=RT6 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2600 -30 0 0 {name=l11 lab=rt_5}
C {lab_pin.sym} 2600 30 0 0 {name=l12 lab=rt_6}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=RT7 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 0 230 0 0 {name=l13 lab=rt_6}
C {lab_pin.sym} 0 290 0 0 {name=l14 lab=rt_7}
C {sg13g2_pr/rppd.sym} 520 260 0 0 {name=RT8 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 520 230 0 0 {name=l15 lab=rt_7}
C {lab_pin.sym} 520 290 0 0 {name=l16 lab=rt_8}
C {sg13g2_pr/rppd.sym} 1040 260 0 0 {name=RT9 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1040 230 0 0 {name=l17 lab=rt_8}
C {lab_pin.sym} 1040 290 0 0 {name=l18 lab=rt_9}
C {sg13g2_pr/rppd.sym} 1560 260 0 0 {name=RT10 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1560 230 0 0 {name=l19 lab=rt_9}
C {lab_pin.sym} 1560 290 0 0 {name=l20 lab=rt_10}
C {sg13g2_pr/rppd.sym} 2080 260 0 0 {name=RT11 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2080 230 0 0 {name=l21 lab=rt_10}
C {lab_pin.sym} 2080 290 0 0 {name=l22 lab=rt_11}
C {sg13g2_pr/rppd.sym} 2600 260 0 0 {name=RT12 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2600 230 0 0 {name=l23 lab=rt_11}
C {lab_pin.sym} 2600 290 0 0 {name=l24 lab=mid}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=RB1 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 0 490 0 0 {name=l25 lab=mid}
C {lab_pin.sym} 0 550 0 0 {name=l26 lab=rb_1}
T {40 kohm units, matched halves} -40 580 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 520 520 0 0 {name=RB2 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 520 490 0 0 {name=l27 lab=rb_1}
C {lab_pin.sym} 520 550 0 0 {name=l28 lab=rb_2}
C {sg13g2_pr/rppd.sym} 1040 520 0 0 {name=RB3 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1040 490 0 0 {name=l29 lab=rb_2}
C {lab_pin.sym} 1040 550 0 0 {name=l30 lab=rb_3}
C {sg13g2_pr/rppd.sym} 1560 520 0 0 {name=RB4 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1560 490 0 0 {name=l31 lab=rb_3}
C {lab_pin.sym} 1560 550 0 0 {name=l32 lab=rb_4}
C {sg13g2_pr/rppd.sym} 2080 520 0 0 {name=RB5 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2080 490 0 0 {name=l33 lab=rb_4}
C {lab_pin.sym} 2080 550 0 0 {name=l34 lab=rb_5}
C {sg13g2_pr/rppd.sym} 2600 520 0 0 {name=RB6 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2600 490 0 0 {name=l35 lab=rb_5}
C {lab_pin.sym} 2600 550 0 0 {name=l36 lab=rb_6}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=RB7 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 0 750 0 0 {name=l37 lab=rb_6}
C {lab_pin.sym} 0 810 0 0 {name=l38 lab=rb_7}
C {sg13g2_pr/rppd.sym} 520 780 0 0 {name=RB8 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 520 750 0 0 {name=l39 lab=rb_7}
C {lab_pin.sym} 520 810 0 0 {name=l40 lab=rb_8}
C {sg13g2_pr/rppd.sym} 1040 780 0 0 {name=RB9 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1040 750 0 0 {name=l41 lab=rb_8}
C {lab_pin.sym} 1040 810 0 0 {name=l42 lab=rb_9}
C {sg13g2_pr/rppd.sym} 1560 780 0 0 {name=RB10 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1560 750 0 0 {name=l43 lab=rb_9}
C {lab_pin.sym} 1560 810 0 0 {name=l44 lab=rb_10}
C {sg13g2_pr/rppd.sym} 2080 780 0 0 {name=RB11 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2080 750 0 0 {name=l45 lab=rb_10}
C {lab_pin.sym} 2080 810 0 0 {name=l46 lab=rb_11}
C {sg13g2_pr/rppd.sym} 2600 780 0 0 {name=RB12 w=0.5u l=77u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2600 750 0 0 {name=l47 lab=rb_11}
C {lab_pin.sym} 2600 810 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=CM w=50u l=50u ng=5 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 1010 0 1 {name=l49 lab=vss}
C {lab_pin.sym} -20 1040 0 0 {name=l50 lab=mid}
C {lab_pin.sym} 20 1070 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 1040 0 1 {name=l52 lab=vss}
T {filter pole near 60 kHz} -40 1100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1040 0 0 {name=MT w=20u l=2u ng=4 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 540 1010 0 1 {name=l53 lab=tail}
C {lab_pin.sym} 500 1040 0 0 {name=l54 lab=nbias}
C {lab_pin.sym} 540 1070 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 540 1040 0 1 {name=l56 lab=vss}
T {four bias units, 20 uA} 480 1100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1040 0 0 {name=MP w=80u l=4u ng=8 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1060 1010 0 1 {name=l57 lab=a}
C {lab_pin.sym} 1020 1040 0 0 {name=l58 lab=mid}
C {lab_pin.sym} 1060 1070 0 1 {name=l59 lab=tail}
C {lab_pin.sym} 1060 1040 0 1 {name=l60 lab=vss}
T {gm/Id near 14, long for gds} 1000 1100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1040 0 0 {name=MM w=80u l=4u ng=8 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1580 1010 0 1 {name=l61 lab=buf}
C {lab_pin.sym} 1540 1040 0 0 {name=l62 lab=buf_fb}
C {lab_pin.sym} 1580 1070 0 1 {name=l63 lab=tail}
C {lab_pin.sym} 1580 1040 0 1 {name=l64 lab=vss}
T {matched to MP} 1520 1100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 1040 0 0 {name=MDA w=4u l=8u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2100 1070 0 1 {name=l65 lab=a}
C {lab_pin.sym} 2060 1040 0 0 {name=l66 lab=a}
C {lab_pin.sym} 2100 1010 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 2100 1040 0 1 {name=l68 lab=vdd}
T {Vsg near vdd/2, low 1/f} 2040 1100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 1040 0 0 {name=MOB w=4u l=8u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2620 1070 0 1 {name=l69 lab=buf}
C {lab_pin.sym} 2580 1040 0 0 {name=l70 lab=a}
C {lab_pin.sym} 2620 1010 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 2620 1040 0 1 {name=l72 lab=vdd}
T {matched to MDA} 2560 1100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=CB w=50u l=20u ng=5 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 1270 0 1 {name=l73 lab=vss}
C {lab_pin.sym} -20 1300 0 0 {name=l74 lab=buf}
C {lab_pin.sym} 20 1330 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=l76 lab=vss}
T {dominant pole without the thermopile} -40 1360 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 520 1300 0 0 {name=CWB C=40f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 520 1270 0 0 {name=l77 lab=buf}
C {lab_pin.sym} 520 1330 0 0 {name=l78 lab=vss}
T {output bus to both stages} 480 1360 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1040 1300 0 0 {name=CWM C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1040 1270 0 0 {name=l79 lab=mid}
C {lab_pin.sym} 1040 1330 0 0 {name=l80 lab=vss}
T {divider tap} 1000 1360 0 0 0.25 0.25 {}
