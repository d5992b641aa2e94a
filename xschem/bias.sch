v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias  (typed by xschem/draw.py from bias.list)} 0 -300 0 0 0.6 0.6 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {opin.sym} -300 80 0 0 {name=p3 lab=nbias}
C {opin.sym} -300 120 0 0 {name=p4 lab=pbias}
C {opin.sym} -300 160 0 0 {name=p5 lab=ncas}
C {opin.sym} -300 200 0 0 {name=p6 lab=pcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 w=5u l=2u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=nbias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {nbias unit, diode} -40 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MN2 w=40u l=2u ng=8 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=pbias}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=nbias}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=rtop}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vss}
T {eight nbias units, K = 8} 480 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MP1 w=10u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1060 30 0 1 {name=l9 lab=nbias}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 1060 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=vdd}
T {pbias unit, 5 uA} 1000 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 0 0 0 {name=MP2 w=10u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1580 30 0 1 {name=l13 lab=pbias}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 1580 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1580 0 0 1 {name=l16 lab=vdd}
T {pbias unit, diode} 1520 60 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2080 0 0 0 {name=RB w=1u l=105u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2080 -30 0 0 {name=l17 lab=rtop}
C {lab_pin.sym} 2080 30 0 0 {name=l18 lab=vss}
T {27 kohm, sets 5 uA} 2040 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 0 0 0 {name=MSU1 w=0.5u l=100u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2620 30 0 1 {name=l19 lab=st}
C {lab_pin.sym} 2580 0 0 0 {name=l20 lab=nbias}
C {lab_pin.sym} 2620 -30 0 1 {name=l21 lab=su1}
C {lab_pin.sym} 2620 0 0 1 {name=l22 lab=vdd}
T {weak pull-up, 1 of 3} 2560 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MSU2 w=0.5u l=100u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 290 0 1 {name=l23 lab=su1}
C {lab_pin.sym} -20 260 0 0 {name=l24 lab=nbias}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=su2}
C {lab_pin.sym} 20 260 0 1 {name=l26 lab=vdd}
T {weak pull-up, 2 of 3} -40 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 260 0 0 {name=MSU3 w=0.5u l=100u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 540 290 0 1 {name=l27 lab=su2}
C {lab_pin.sym} 500 260 0 0 {name=l28 lab=nbias}
C {lab_pin.sym} 540 230 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 540 260 0 1 {name=l30 lab=vdd}
T {weak pull-up, 3 of 3} 480 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 260 0 0 {name=MSD w=1u l=2u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1060 230 0 1 {name=l31 lab=st}
C {lab_pin.sym} 1020 260 0 0 {name=l32 lab=nbias}
C {lab_pin.sym} 1060 290 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1060 260 0 1 {name=l34 lab=vss}
T {pulls st low when running} 1000 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 260 0 0 {name=MSI w=1u l=1u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1580 230 0 1 {name=l35 lab=pbias}
C {lab_pin.sym} 1540 260 0 0 {name=l36 lab=st}
C {lab_pin.sym} 1580 290 0 1 {name=l37 lab=nbias}
C {lab_pin.sym} 1580 260 0 1 {name=l38 lab=vss}
T {injects pbias into nbias} 1520 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 260 0 0 {name=MCP w=5u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2100 290 0 1 {name=l39 lab=ncas}
C {lab_pin.sym} 2060 260 0 0 {name=l40 lab=pbias}
C {lab_pin.sym} 2100 230 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 2100 260 0 1 {name=l42 lab=vdd}
T {half pbias unit, 2.5 uA} 2040 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 260 0 0 {name=MCN w=10u l=1u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 2620 230 0 1 {name=l43 lab=ncas}
C {lab_pin.sym} 2580 260 0 0 {name=l44 lab=ncas}
C {lab_pin.sym} 2620 290 0 1 {name=l45 lab=ns}
C {lab_pin.sym} 2620 260 0 1 {name=l46 lab=vss}
T {cascode density, 0.25 uA/um} 2560 320 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=RCN1 w=0.5u l=128u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 0 490 0 0 {name=l47 lab=ns}
C {lab_pin.sym} 0 550 0 0 {name=l48 lab=rcn_1}
T {200 kohm, mirror drains 0.5 V up at 2.5 uA} -40 580 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 520 520 0 0 {name=RCN2 w=0.5u l=128u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 520 490 0 0 {name=l49 lab=rcn_1}
C {lab_pin.sym} 520 550 0 0 {name=l50 lab=rcn_2}
C {sg13g2_pr/rppd.sym} 1040 520 0 0 {name=RCN3 w=0.5u l=128u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1040 490 0 0 {name=l51 lab=rcn_2}
C {lab_pin.sym} 1040 550 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 520 0 0 {name=MPN w=2.5u l=2u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1580 490 0 1 {name=l53 lab=pcas}
C {lab_pin.sym} 1540 520 0 0 {name=l54 lab=nbias}
C {lab_pin.sym} 1580 550 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1580 520 0 1 {name=l56 lab=vss}
T {half nbias unit, 2.5 uA} 1520 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 520 0 0 {name=MPC w=10u l=1u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2100 550 0 1 {name=l57 lab=pcas}
C {lab_pin.sym} 2060 520 0 0 {name=l58 lab=pcas}
C {lab_pin.sym} 2100 490 0 1 {name=l59 lab=ps}
C {lab_pin.sym} 2100 520 0 1 {name=l60 lab=vdd}
T {cascode density, 0.25 uA/um} 2040 580 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2600 520 0 0 {name=RCP1 w=0.5u l=154u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2600 490 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 2600 550 0 0 {name=l62 lab=rcp_1}
T {240 kohm, mirror drains 0.6 V down at 2.5 uA} 2560 580 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=RCP2 w=0.5u l=154u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 0 750 0 0 {name=l63 lab=rcp_1}
C {lab_pin.sym} 0 810 0 0 {name=l64 lab=rcp_2}
C {sg13g2_pr/rppd.sym} 520 780 0 0 {name=RCP3 w=0.5u l=154u b=0 body=vss model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 520 750 0 0 {name=l65 lab=rcp_2}
C {lab_pin.sym} 520 810 0 0 {name=l66 lab=ps}
