v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim_dac  (typed by xschem/draw.py from trim_dac.list)} -360 -260 0 0 0.6 0.6 {}
C {iopin.sym} -360 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -360 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -360 80 0 0 {name=p3 lab=nbias}
C {ipin.sym} -360 120 0 0 {name=p4 lab=ref}
C {iopin.sym} -360 160 0 0 {name=p5 lab=a}
C {iopin.sym} -360 200 0 0 {name=p6 lab=b}
C {ipin.sym} -360 240 0 0 {name=p7 lab=trim0}
C {ipin.sym} -360 280 0 0 {name=p8 lab=trim1}
C {ipin.sym} -360 320 0 0 {name=p9 lab=trim2}
C {ipin.sym} -360 360 0 0 {name=p10 lab=trim3}
C {ipin.sym} -360 400 0 0 {name=p11 lab=trim4}
C {ipin.sym} -360 440 0 0 {name=p12 lab=trim5}
T {MN} -90 150 0 0 0.26 0.26 {}
T {1u/7.5u ng=1} -90 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN w=1u l=7.5u ng=1 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=pdac}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=vss}
T {span 7 % past 3 mV when
cold} -40 252 0 0 0.22 0.22 {}
T {MD} -90 -50 0 0 0.26 0.26 {}
T {16u/20u ng=8} -90 -34 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MD w=16u l=20u ng=8 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=pdac}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=pdac}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vdd}
T {eight units, diode} -40 52 0 0 0.22 0.22 {}
T {MU0} 210 -50 0 0 0.26 0.26 {}
T {2u/20u ng=1} 210 -34 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MU0 w=2u l=20u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 320 30 0 1 {name=l9 lab=bit0}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=pdac}
C {lab_pin.sym} 320 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=vdd}
T {1 unit of 40 um2} 260 52 0 0 0.22 0.22 {}
T {MA0} 110 150 0 0 0.26 0.26 {}
T {2u/1u ng=1} 110 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=MA0 w=2u l=1u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 220 230 0 1 {name=l13 lab=a}
C {lab_pin.sym} 180 200 0 0 {name=l14 lab=ref}
C {lab_pin.sym} 220 170 0 1 {name=l15 lab=bit0}
C {lab_pin.sym} 220 200 0 1 {name=l16 lab=vdd}
T {switch, on when trim0 is
high} 160 252 0 0 0.22 0.22 {}
T {MB0} 310 150 0 0 0.26 0.26 {}
T {2u/1u ng=1} 310 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=MB0 w=2u l=1u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 420 230 0 1 {name=l17 lab=b}
C {lab_pin.sym} 380 200 0 0 {name=l18 lab=trim0}
C {lab_pin.sym} 420 170 0 1 {name=l19 lab=bit0}
C {lab_pin.sym} 420 200 0 1 {name=l20 lab=vdd}
T {switch, on when trim0 is
low} 360 252 0 0 0.22 0.22 {}
T {MU1} 610 -50 0 0 0.26 0.26 {}
T {4u/20u ng=2} 610 -34 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=MU1 w=4u l=20u ng=2 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 720 30 0 1 {name=l21 lab=bit1}
C {lab_pin.sym} 680 0 0 0 {name=l22 lab=pdac}
C {lab_pin.sym} 720 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 720 0 0 1 {name=l24 lab=vdd}
T {2 units of 40 um2} 660 52 0 0 0.22 0.22 {}
T {MA1} 510 150 0 0 0.26 0.26 {}
T {2u/1u ng=1} 510 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MA1 w=2u l=1u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 620 230 0 1 {name=l25 lab=a}
C {lab_pin.sym} 580 200 0 0 {name=l26 lab=ref}
C {lab_pin.sym} 620 170 0 1 {name=l27 lab=bit1}
C {lab_pin.sym} 620 200 0 1 {name=l28 lab=vdd}
T {switch, on when trim1 is
high} 560 252 0 0 0.22 0.22 {}
T {MB1} 710 150 0 0 0.26 0.26 {}
T {2u/1u ng=1} 710 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=MB1 w=2u l=1u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 820 230 0 1 {name=l29 lab=b}
C {lab_pin.sym} 780 200 0 0 {name=l30 lab=trim1}
C {lab_pin.sym} 820 170 0 1 {name=l31 lab=bit1}
C {lab_pin.sym} 820 200 0 1 {name=l32 lab=vdd}
T {switch, on when trim1 is
low} 760 252 0 0 0.22 0.22 {}
T {MU2} 1010 -50 0 0 0.26 0.26 {}
T {8u/20u ng=4} 1010 -34 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 0 0 0 {name=MU2 w=8u l=20u ng=4 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1120 30 0 1 {name=l33 lab=bit2}
C {lab_pin.sym} 1080 0 0 0 {name=l34 lab=pdac}
C {lab_pin.sym} 1120 -30 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1120 0 0 1 {name=l36 lab=vdd}
T {4 units of 40 um2} 1060 52 0 0 0.22 0.22 {}
T {MA2} 910 150 0 0 0.26 0.26 {}
T {2u/1u ng=1} 910 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 200 0 0 {name=MA2 w=2u l=1u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1020 230 0 1 {name=l37 lab=a}
C {lab_pin.sym} 980 200 0 0 {name=l38 lab=ref}
C {lab_pin.sym} 1020 170 0 1 {name=l39 lab=bit2}
C {lab_pin.sym} 1020 200 0 1 {name=l40 lab=vdd}
T {switch, on when trim2 is
high} 960 252 0 0 0.22 0.22 {}
T {MB2} 1110 150 0 0 0.26 0.26 {}
T {2u/1u ng=1} 1110 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MB2 w=2u l=1u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1220 230 0 1 {name=l41 lab=b}
C {lab_pin.sym} 1180 200 0 0 {name=l42 lab=trim2}
C {lab_pin.sym} 1220 170 0 1 {name=l43 lab=bit2}
C {lab_pin.sym} 1220 200 0 1 {name=l44 lab=vdd}
T {switch, on when trim2 is
low} 1160 252 0 0 0.22 0.22 {}
T {MU3} 1410 -50 0 0 0.26 0.26 {}
T {16u/20u ng=8} 1410 -34 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MU3 w=16u l=20u ng=8 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1520 30 0 1 {name=l45 lab=bit3}
C {lab_pin.sym} 1480 0 0 0 {name=l46 lab=pdac}
C {lab_pin.sym} 1520 -30 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=l48 lab=vdd}
T {8 units of 40 um2} 1460 52 0 0 0.22 0.22 {}
T {MA3} 1310 150 0 0 0.26 0.26 {}
T {2u/1u ng=1} 1310 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 200 0 0 {name=MA3 w=2u l=1u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1420 230 0 1 {name=l49 lab=a}
C {lab_pin.sym} 1380 200 0 0 {name=l50 lab=ref}
C {lab_pin.sym} 1420 170 0 1 {name=l51 lab=bit3}
C {lab_pin.sym} 1420 200 0 1 {name=l52 lab=vdd}
T {switch, on when trim3 is
high} 1360 252 0 0 0.22 0.22 {}
T {MB3} 1510 150 0 0 0.26 0.26 {}
T {2u/1u ng=1} 1510 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 200 0 0 {name=MB3 w=2u l=1u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1620 230 0 1 {name=l53 lab=b}
C {lab_pin.sym} 1580 200 0 0 {name=l54 lab=trim3}
C {lab_pin.sym} 1620 170 0 1 {name=l55 lab=bit3}
C {lab_pin.sym} 1620 200 0 1 {name=l56 lab=vdd}
T {switch, on when trim3 is
low} 1560 252 0 0 0.22 0.22 {}
T {MU4} 1810 -50 0 0 0.26 0.26 {}
T {32u/20u ng=16} 1810 -34 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 0 0 0 {name=MU4 w=32u l=20u ng=16 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1920 30 0 1 {name=l57 lab=bit4}
C {lab_pin.sym} 1880 0 0 0 {name=l58 lab=pdac}
C {lab_pin.sym} 1920 -30 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1920 0 0 1 {name=l60 lab=vdd}
T {16 units of 40 um2} 1860 52 0 0 0.22 0.22 {}
T {MA4} 1710 150 0 0 0.26 0.26 {}
T {2u/1u ng=1} 1710 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 200 0 0 {name=MA4 w=2u l=1u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1820 230 0 1 {name=l61 lab=a}
C {lab_pin.sym} 1780 200 0 0 {name=l62 lab=ref}
C {lab_pin.sym} 1820 170 0 1 {name=l63 lab=bit4}
C {lab_pin.sym} 1820 200 0 1 {name=l64 lab=vdd}
T {switch, on when trim4 is
high} 1760 252 0 0 0.22 0.22 {}
T {MB4} 1910 150 0 0 0.26 0.26 {}
T {2u/1u ng=1} 1910 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 200 0 0 {name=MB4 w=2u l=1u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2020 230 0 1 {name=l65 lab=b}
C {lab_pin.sym} 1980 200 0 0 {name=l66 lab=trim4}
C {lab_pin.sym} 2020 170 0 1 {name=l67 lab=bit4}
C {lab_pin.sym} 2020 200 0 1 {name=l68 lab=vdd}
T {switch, on when trim4 is
low} 1960 252 0 0 0.22 0.22 {}
T {MU5} 2210 -50 0 0 0.26 0.26 {}
T {64u/20u ng=32} 2210 -34 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 0 0 0 {name=MU5 w=64u l=20u ng=32 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2320 30 0 1 {name=l69 lab=bit5}
C {lab_pin.sym} 2280 0 0 0 {name=l70 lab=pdac}
C {lab_pin.sym} 2320 -30 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 2320 0 0 1 {name=l72 lab=vdd}
T {32 units of 40 um2} 2260 52 0 0 0.22 0.22 {}
T {MA5} 2110 150 0 0 0.26 0.26 {}
T {2u/1u ng=1} 2110 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 200 0 0 {name=MA5 w=2u l=1u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2220 230 0 1 {name=l73 lab=a}
C {lab_pin.sym} 2180 200 0 0 {name=l74 lab=ref}
C {lab_pin.sym} 2220 170 0 1 {name=l75 lab=bit5}
C {lab_pin.sym} 2220 200 0 1 {name=l76 lab=vdd}
T {switch, on when trim5 is
high} 2160 252 0 0 0.22 0.22 {}
T {MB5} 2310 150 0 0 0.26 0.26 {}
T {2u/1u ng=1} 2310 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 200 0 0 {name=MB5 w=2u l=1u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 2420 230 0 1 {name=l77 lab=b}
C {lab_pin.sym} 2380 200 0 0 {name=l78 lab=trim5}
C {lab_pin.sym} 2420 170 0 1 {name=l79 lab=bit5}
C {lab_pin.sym} 2420 200 0 1 {name=l80 lab=vdd}
T {switch, on when trim5 is
low} 2360 252 0 0 0.22 0.22 {}
