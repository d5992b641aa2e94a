v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim_dac  (typed by xschem/draw.py from trim_dac.list)} 0 -300 0 0 0.6 0.6 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=nbias}
C {ipin.sym} -300 120 0 0 {name=p4 lab=ref}
C {iopin.sym} -300 160 0 0 {name=p5 lab=a}
C {iopin.sym} -300 200 0 0 {name=p6 lab=b}
C {ipin.sym} -300 240 0 0 {name=p7 lab=trim0}
C {ipin.sym} -300 280 0 0 {name=p8 lab=trim1}
C {ipin.sym} -300 320 0 0 {name=p9 lab=trim2}
C {ipin.sym} -300 360 0 0 {name=p10 lab=trim3}
C {ipin.sym} -300 400 0 0 {name=p11 lab=trim4}
C {ipin.sym} -300 440 0 0 {name=p12 lab=trim5}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN w=1u l=7.5u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=pdac}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {span 7 % past 3 mV when cold} -40 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MD w=16u l=20u ng=8 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 540 30 0 1 {name=l5 lab=pdac}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=pdac}
C {lab_pin.sym} 540 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vdd}
T {eight units, diode} 480 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MU0 w=2u l=20u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1060 30 0 1 {name=l9 lab=bit0}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=pdac}
C {lab_pin.sym} 1060 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=vdd}
T {1 unit of 40 um2} 1000 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 0 0 0 {name=MA0 w=2u l=1u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1580 30 0 1 {name=l13 lab=a}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=ref}
C {lab_pin.sym} 1580 -30 0 1 {name=l15 lab=bit0}
C {lab_pin.sym} 1580 0 0 1 {name=l16 lab=vdd}
T {switch, on when trim0 is high} 1520 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 0 0 0 {name=MB0 w=2u l=1u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2100 30 0 1 {name=l17 lab=b}
C {lab_pin.sym} 2060 0 0 0 {name=l18 lab=trim0}
C {lab_pin.sym} 2100 -30 0 1 {name=l19 lab=bit0}
C {lab_pin.sym} 2100 0 0 1 {name=l20 lab=vdd}
T {switch, on when trim0 is low} 2040 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 0 0 0 {name=MU1 w=4u l=20u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2620 30 0 1 {name=l21 lab=bit1}
C {lab_pin.sym} 2580 0 0 0 {name=l22 lab=pdac}
C {lab_pin.sym} 2620 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 2620 0 0 1 {name=l24 lab=vdd}
T {2 units of 40 um2} 2560 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MA1 w=2u l=1u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 290 0 1 {name=l25 lab=a}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=ref}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=bit1}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=vdd}
T {switch, on when trim1 is high} -40 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 260 0 0 {name=MB1 w=2u l=1u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 540 290 0 1 {name=l29 lab=b}
C {lab_pin.sym} 500 260 0 0 {name=l30 lab=trim1}
C {lab_pin.sym} 540 230 0 1 {name=l31 lab=bit1}
C {lab_pin.sym} 540 260 0 1 {name=l32 lab=vdd}
T {switch, on when trim1 is low} 480 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 260 0 0 {name=MU2 w=8u l=20u ng=4 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1060 290 0 1 {name=l33 lab=bit2}
C {lab_pin.sym} 1020 260 0 0 {name=l34 lab=pdac}
C {lab_pin.sym} 1060 230 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1060 260 0 1 {name=l36 lab=vdd}
T {4 units of 40 um2} 1000 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 260 0 0 {name=MA2 w=2u l=1u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1580 290 0 1 {name=l37 lab=a}
C {lab_pin.sym} 1540 260 0 0 {name=l38 lab=ref}
C {lab_pin.sym} 1580 230 0 1 {name=l39 lab=bit2}
C {lab_pin.sym} 1580 260 0 1 {name=l40 lab=vdd}
T {switch, on when trim2 is high} 1520 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 260 0 0 {name=MB2 w=2u l=1u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2100 290 0 1 {name=l41 lab=b}
C {lab_pin.sym} 2060 260 0 0 {name=l42 lab=trim2}
C {lab_pin.sym} 2100 230 0 1 {name=l43 lab=bit2}
C {lab_pin.sym} 2100 260 0 1 {name=l44 lab=vdd}
T {switch, on when trim2 is low} 2040 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 260 0 0 {name=MU3 w=16u l=20u ng=8 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2620 290 0 1 {name=l45 lab=bit3}
C {lab_pin.sym} 2580 260 0 0 {name=l46 lab=pdac}
C {lab_pin.sym} 2620 230 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 2620 260 0 1 {name=l48 lab=vdd}
T {8 units of 40 um2} 2560 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MA3 w=2u l=1u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 550 0 1 {name=l49 lab=a}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=ref}
C {lab_pin.sym} 20 490 0 1 {name=l51 lab=bit3}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=vdd}
T {switch, on when trim3 is high} -40 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 520 0 0 {name=MB3 w=2u l=1u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 540 550 0 1 {name=l53 lab=b}
C {lab_pin.sym} 500 520 0 0 {name=l54 lab=trim3}
C {lab_pin.sym} 540 490 0 1 {name=l55 lab=bit3}
C {lab_pin.sym} 540 520 0 1 {name=l56 lab=vdd}
T {switch, on when trim3 is low} 480 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 520 0 0 {name=MU4 w=32u l=20u ng=16 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1060 550 0 1 {name=l57 lab=bit4}
C {lab_pin.sym} 1020 520 0 0 {name=l58 lab=pdac}
C {lab_pin.sym} 1060 490 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1060 520 0 1 {name=l60 lab=vdd}
T {16 units of 40 um2} 1000 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 520 0 0 {name=MA4 w=2u l=1u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1580 550 0 1 {name=l61 lab=a}
C {lab_pin.sym} 1540 520 0 0 {name=l62 lab=ref}
C {lab_pin.sym} 1580 490 0 1 {name=l63 lab=bit4}
C {lab_pin.sym} 1580 520 0 1 {name=l64 lab=vdd}
T {switch, on when trim4 is high} 1520 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 520 0 0 {name=MB4 w=2u l=1u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2100 550 0 1 {name=l65 lab=b}
C {lab_pin.sym} 2060 520 0 0 {name=l66 lab=trim4}
C {lab_pin.sym} 2100 490 0 1 {name=l67 lab=bit4}
C {lab_pin.sym} 2100 520 0 1 {name=l68 lab=vdd}
T {switch, on when trim4 is low} 2040 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 520 0 0 {name=MU5 w=64u l=20u ng=32 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2620 550 0 1 {name=l69 lab=bit5}
C {lab_pin.sym} 2580 520 0 0 {name=l70 lab=pdac}
C {lab_pin.sym} 2620 490 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 2620 520 0 1 {name=l72 lab=vdd}
T {32 units of 40 um2} 2560 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=MA5 w=2u l=1u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 810 0 1 {name=l73 lab=a}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=ref}
C {lab_pin.sym} 20 750 0 1 {name=l75 lab=bit5}
C {lab_pin.sym} 20 780 0 1 {name=l76 lab=vdd}
T {switch, on when trim5 is high} -40 840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 780 0 0 {name=MB5 w=2u l=1u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 540 810 0 1 {name=l77 lab=b}
C {lab_pin.sym} 500 780 0 0 {name=l78 lab=trim5}
C {lab_pin.sym} 540 750 0 1 {name=l79 lab=bit5}
C {lab_pin.sym} 540 780 0 1 {name=l80 lab=vdd}
T {switch, on when trim5 is low} 480 840 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1040 780 0 0 {name=CWD C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1040 750 0 0 {name=l81 lab=pdac}
C {lab_pin.sym} 1040 810 0 0 {name=l82 lab=vss}
T {gate line along the units} 1000 840 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1560 780 0 0 {name=CWA C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1560 750 0 0 {name=l83 lab=a}
C {lab_pin.sym} 1560 810 0 0 {name=l84 lab=vss}
T {route to stage 1} 1520 840 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2080 780 0 0 {name=CWB C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2080 750 0 0 {name=l85 lab=b}
C {lab_pin.sym} 2080 810 0 0 {name=l86 lab=vss}
T {route to stage 1} 2040 840 0 0 0.25 0.25 {}
