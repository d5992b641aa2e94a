v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias  (typed by xschem/draw.py from bias.list)} -360 -260 0 0 0.6 0.6 {}
C {iopin.sym} -360 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -360 40 0 0 {name=p2 lab=vss}
C {opin.sym} -360 80 0 0 {name=p3 lab=nbias}
C {opin.sym} -360 120 0 0 {name=p4 lab=pbias}
C {opin.sym} -360 160 0 0 {name=p5 lab=ncas}
C {opin.sym} -360 200 0 0 {name=p6 lab=pcas}
C {ipin.sym} -360 240 0 0 {name=p7 lab=pd}
C {opin.sym} -360 280 0 0 {name=p8 lab=pdb}
T {MN1} -90 150 0 0 0.26 0.26 {}
T {5u/2u ng=1} -90 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN1 w=5u l=2u ng=1 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=nbias}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=vss}
T {nbias unit, diode} -40 252 0 0 0.22 0.22 {}
T {MN2} 110 150 0 0 0.26 0.26 {}
T {40u/2u ng=8} 110 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MN2 w=40u l=2u ng=8 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 220 170 0 1 {name=l5 lab=pbias}
C {lab_pin.sym} 180 200 0 0 {name=l6 lab=nbias}
C {lab_pin.sym} 220 230 0 1 {name=l7 lab=rtop}
C {lab_pin.sym} 220 200 0 1 {name=l8 lab=vss}
T {eight nbias units, K = 8} 160 252 0 0 0.22 0.22 {}
T {MP1} -90 -50 0 0 0.26 0.26 {}
T {10u/2u ng=1} -90 -34 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 w=10u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=nbias}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 20 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=vdd}
T {pbias unit, 5 uA} -40 52 0 0 0.22 0.22 {}
T {MP2} 110 -50 0 0 0.26 0.26 {}
T {10u/2u ng=1} 110 -34 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MP2 w=10u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 220 30 0 1 {name=l13 lab=pbias}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 220 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l16 lab=vdd}
T {pbias unit, diode} 160 52 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=RB w=1u l=105u b=0 body=vss value=27.2k model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 200 370 0 0 {name=l17 lab=rtop}
C {lab_pin.sym} 200 430 0 0 {name=l18 lab=vss}
T {27 kohm, sets 5 uA} 160 452 0 0 0.22 0.22 {}
T {MSU1} 310 350 0 0 0.26 0.26 {}
T {0.5u/100u ng=1} 310 366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=MSU1 w=0.5u l=100u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 420 430 0 1 {name=l19 lab=st}
C {lab_pin.sym} 380 400 0 0 {name=l20 lab=nbias}
C {lab_pin.sym} 420 370 0 1 {name=l21 lab=su1}
C {lab_pin.sym} 420 400 0 1 {name=l22 lab=vdd}
T {weak pull-up, 1 of 3} 360 452 0 0 0.22 0.22 {}
T {MSU2} 310 150 0 0 0.26 0.26 {}
T {0.5u/100u ng=1} 310 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=MSU2 w=0.5u l=100u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 420 230 0 1 {name=l23 lab=su1}
C {lab_pin.sym} 380 200 0 0 {name=l24 lab=nbias}
C {lab_pin.sym} 420 170 0 1 {name=l25 lab=su2}
C {lab_pin.sym} 420 200 0 1 {name=l26 lab=vdd}
T {weak pull-up, 2 of 3} 360 252 0 0 0.22 0.22 {}
T {MSU3} 310 -50 0 0 0.26 0.26 {}
T {0.5u/100u ng=1} 310 -34 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MSU3 w=0.5u l=100u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 420 30 0 1 {name=l27 lab=su2}
C {lab_pin.sym} 380 0 0 0 {name=l28 lab=nbias}
C {lab_pin.sym} 420 -30 0 1 {name=l29 lab=su3}
C {lab_pin.sym} 420 0 0 1 {name=l30 lab=vdd}
T {weak pull-up, 3 of 3} 360 52 0 0 0.22 0.22 {}
T {MSD} 310 550 0 0 0.26 0.26 {}
T {1u/2u ng=1} 310 566 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=MSD w=1u l=2u ng=1 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 420 570 0 1 {name=l31 lab=st}
C {lab_pin.sym} 380 600 0 0 {name=l32 lab=nbias}
C {lab_pin.sym} 420 630 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l34 lab=vss}
T {pulls st low when running} 360 652 0 0 0.22 0.22 {}
T {MSI} 510 550 0 0 0.26 0.26 {}
T {1u/1u ng=1} 510 566 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MSI w=1u l=1u ng=1 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 620 570 0 1 {name=l35 lab=pbias}
C {lab_pin.sym} 580 600 0 0 {name=l36 lab=st}
C {lab_pin.sym} 620 630 0 1 {name=l37 lab=nbias}
C {lab_pin.sym} 620 600 0 1 {name=l38 lab=vss}
T {injects pbias into nbias} 560 652 0 0 0.22 0.22 {}
T {MIP} 1510 -50 0 0 0.26 0.26 {}
T {2u/1u ng=1} 1510 -34 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MIP w=2u l=1u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1620 30 0 1 {name=l39 lab=pdb}
C {lab_pin.sym} 1580 0 0 0 {name=l40 lab=pd}
C {lab_pin.sym} 1620 -30 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l42 lab=vdd}
T {inverter, drives three
gates only} 1560 52 0 0 0.22 0.22 {}
T {MIN} 1510 150 0 0 0.26 0.26 {}
T {1u/1u ng=1} 1510 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=MIN w=1u l=1u ng=1 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1620 170 0 1 {name=l43 lab=pdb}
C {lab_pin.sym} 1580 200 0 0 {name=l44 lab=pd}
C {lab_pin.sym} 1620 230 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1620 200 0 1 {name=l46 lab=vss}
T {inverter, drives three
gates only} 1560 252 0 0 0.22 0.22 {}
T {MSW} 310 -250 0 0 0.26 0.26 {}
T {1u/1u ng=1} 310 -234 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MSW w=1u l=1u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 420 -170 0 1 {name=l47 lab=su3}
C {lab_pin.sym} 380 -200 0 0 {name=l48 lab=pd}
C {lab_pin.sym} 420 -230 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 420 -200 0 1 {name=l50 lab=vdd}
T {opens the pull-up stack, 1
kohm against its 300 um of
gate} 360 -148 0 0 0.22 0.22 {}
T {MSL} 510 750 0 0 0.26 0.26 {}
T {1u/1u ng=1} 510 766 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 800 0 0 {name=MSL w=1u l=1u ng=1 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 620 770 0 1 {name=l51 lab=st}
C {lab_pin.sym} 580 800 0 0 {name=l52 lab=pd}
C {lab_pin.sym} 620 830 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 620 800 0 1 {name=l54 lab=vss}
T {holds st low, so MSI
cannot join the two held
gates} 560 852 0 0 0.22 0.22 {}
T {MNS} -90 550 0 0 0.26 0.26 {}
T {1u/1u ng=1} -90 566 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNS w=1u l=1u ng=1 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 20 570 0 1 {name=l55 lab=nbias}
C {lab_pin.sym} -20 600 0 0 {name=l56 lab=pd}
C {lab_pin.sym} 20 630 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l58 lab=vss}
T {holds nbias at vss;
leakage only, so minimum
size} -40 652 0 0 0.22 0.22 {}
T {MPS} 110 -250 0 0 0.26 0.26 {}
T {1u/1u ng=1} 110 -234 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MPS w=1u l=1u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 220 -170 0 1 {name=l59 lab=pbias}
C {lab_pin.sym} 180 -200 0 0 {name=l60 lab=pdb}
C {lab_pin.sym} 220 -230 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 220 -200 0 1 {name=l62 lab=vdd}
T {holds pbias at vdd;
leakage only, so minimum
size} 160 -148 0 0 0.22 0.22 {}
T {MCP} 610 -50 0 0 0.26 0.26 {}
T {5u/2u ng=1} 610 -34 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=MCP w=5u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 720 30 0 1 {name=l63 lab=ncas}
C {lab_pin.sym} 680 0 0 0 {name=l64 lab=pbias}
C {lab_pin.sym} 720 -30 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 720 0 0 1 {name=l66 lab=vdd}
T {half pbias unit, 2.5 uA} 660 52 0 0 0.22 0.22 {}
T {MCN} 610 150 0 0 0.26 0.26 {}
T {10u/1u ng=1} 610 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 200 0 0 {name=MCN w=10u l=1u ng=1 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 720 170 0 1 {name=l67 lab=ncas}
C {lab_pin.sym} 680 200 0 0 {name=l68 lab=ncas}
C {lab_pin.sym} 720 230 0 1 {name=l69 lab=ns}
C {lab_pin.sym} 720 200 0 1 {name=l70 lab=vss}
T {cascode density, 0.25
uA/um} 660 252 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 700 400 0 0 {name=RCN1 w=0.5u l=128u b=0 body=vss value=65.9k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 760 400 2 0 {name=RCN2 w=0.5u l=128u b=0 body=vss value=65.9k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 820 400 0 0 {name=RCN3 w=0.5u l=128u b=0 body=vss value=65.9k model=rppd spiceprefix=X m=1 hide_texts=true}
N 700 430 760 430 {lab=rcn_1}
C {lab_wire.sym} 760 430 0 0 {name=l71 lab=rcn_1}
N 760 370 820 370 {lab=rcn_2}
C {lab_wire.sym} 820 370 0 0 {name=l72 lab=rcn_2}
C {lab_pin.sym} 700 370 0 0 {name=l73 lab=ns}
C {lab_pin.sym} 820 430 0 1 {name=l74 lab=vss}
T {RCN1 to RCN3, 0.5u x 128u,
65.9k each} 670 316 0 0 0.22 0.22 {}
T {200 kohm, mirror drains
0.5 V up at 2.5 uA} 660 452 0 0 0.22 0.22 {}
T {MPN} 1010 350 0 0 0.26 0.26 {}
T {2.5u/2u ng=1} 1010 366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 400 0 0 {name=MPN w=2.5u l=2u ng=1 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1120 370 0 1 {name=l75 lab=pcas}
C {lab_pin.sym} 1080 400 0 0 {name=l76 lab=nbias}
C {lab_pin.sym} 1120 430 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1120 400 0 1 {name=l78 lab=vss}
T {half nbias unit, 2.5 uA} 1060 452 0 0 0.22 0.22 {}
T {MPC} 1010 150 0 0 0.26 0.26 {}
T {10u/1u ng=1} 1010 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 200 0 0 {name=MPC w=10u l=1u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1120 230 0 1 {name=l79 lab=pcas}
C {lab_pin.sym} 1080 200 0 0 {name=l80 lab=pcas}
C {lab_pin.sym} 1120 170 0 1 {name=l81 lab=ps}
C {lab_pin.sym} 1120 200 0 1 {name=l82 lab=vdd}
T {cascode density, 0.25
uA/um} 1060 252 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 1100 0 0 0 {name=RCP1 w=0.5u l=154u b=0 body=vss value=79.3k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1160 0 2 0 {name=RCP2 w=0.5u l=154u b=0 body=vss value=79.3k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1220 0 0 0 {name=RCP3 w=0.5u l=154u b=0 body=vss value=79.3k model=rppd spiceprefix=X m=1 hide_texts=true}
N 1100 30 1160 30 {lab=rcp_1}
C {lab_wire.sym} 1160 30 0 0 {name=l83 lab=rcp_1}
N 1160 -30 1220 -30 {lab=rcp_2}
C {lab_wire.sym} 1220 -30 0 0 {name=l84 lab=rcp_2}
C {lab_pin.sym} 1100 -30 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l86 lab=ps}
T {RCP1 to RCP3, 0.5u x 154u,
79.3k each} 1070 -84 0 0 0.22 0.22 {}
T {240 kohm, mirror drains
0.6 V down at 2.5 uA} 1060 52 0 0 0.22 0.22 {}
