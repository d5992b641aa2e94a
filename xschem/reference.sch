v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference  (typed by xschem/draw.py from reference.list)} -360 -260 0 0 0.6 0.6 {}
C {iopin.sym} -360 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -360 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -360 80 0 0 {name=p3 lab=nbias}
C {opin.sym} -360 120 0 0 {name=p4 lab=buf}
C {ipin.sym} -360 160 0 0 {name=p5 lab=buf_fb}
C {ipin.sym} -360 200 0 0 {name=p6 lab=pd}
C {ipin.sym} -360 240 0 0 {name=p7 lab=pdb}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RT1 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 60 0 2 0 {name=RT2 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 120 0 0 0 {name=RT3 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 180 0 2 0 {name=RT4 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 240 0 0 0 {name=RT5 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 300 0 2 0 {name=RT6 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 360 0 0 0 {name=RT7 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 420 0 2 0 {name=RT8 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=RT9 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 480 120 0 0 {name=RT10 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 420 120 2 0 {name=RT11 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 360 120 0 0 {name=RT12 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
N 0 30 60 30 {lab=rt_1}
C {lab_wire.sym} 60 30 0 0 {name=l1 lab=rt_1}
N 60 -30 120 -30 {lab=rt_2}
C {lab_wire.sym} 120 -30 0 0 {name=l2 lab=rt_2}
N 120 30 180 30 {lab=rt_3}
C {lab_wire.sym} 180 30 0 0 {name=l3 lab=rt_3}
N 180 -30 240 -30 {lab=rt_4}
C {lab_wire.sym} 240 -30 0 0 {name=l4 lab=rt_4}
N 240 30 300 30 {lab=rt_5}
C {lab_wire.sym} 300 30 0 0 {name=l5 lab=rt_5}
N 300 -30 360 -30 {lab=rt_6}
C {lab_wire.sym} 360 -30 0 0 {name=l6 lab=rt_6}
N 360 30 420 30 {lab=rt_7}
C {lab_wire.sym} 420 30 0 0 {name=l7 lab=rt_7}
N 420 -30 480 -30 {lab=rt_8}
C {lab_wire.sym} 480 -30 0 0 {name=l8 lab=rt_8}
N 480 30 480 90 {lab=rt_9}
C {lab_pin.sym} 480 60 0 1 {name=l9 lab=rt_9}
N 480 150 420 150 {lab=rt_10}
C {lab_wire.sym} 480 150 0 0 {name=l10 lab=rt_10}
N 420 90 360 90 {lab=rt_11}
C {lab_wire.sym} 420 90 0 0 {name=l11 lab=rt_11}
C {lab_pin.sym} 0 -30 0 0 {name=l12 lab=dtop}
C {lab_pin.sym} 360 150 0 0 {name=l13 lab=mid}
T {RT1 to RT12, 0.5u x 77u,
39.7k each} -30 -84 0 0 0.22 0.22 {}
T {40 kohm units, matched
halves} -40 172 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RB1 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 60 400 2 0 {name=RB2 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 120 400 0 0 {name=RB3 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 180 400 2 0 {name=RB4 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 240 400 0 0 {name=RB5 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 300 400 2 0 {name=RB6 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 360 400 0 0 {name=RB7 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 420 400 2 0 {name=RB8 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 480 400 0 0 {name=RB9 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 480 520 0 0 {name=RB10 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 420 520 2 0 {name=RB11 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 360 520 0 0 {name=RB12 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
N 0 430 60 430 {lab=rb_1}
C {lab_wire.sym} 60 430 0 0 {name=l14 lab=rb_1}
N 60 370 120 370 {lab=rb_2}
C {lab_wire.sym} 120 370 0 0 {name=l15 lab=rb_2}
N 120 430 180 430 {lab=rb_3}
C {lab_wire.sym} 180 430 0 0 {name=l16 lab=rb_3}
N 180 370 240 370 {lab=rb_4}
C {lab_wire.sym} 240 370 0 0 {name=l17 lab=rb_4}
N 240 430 300 430 {lab=rb_5}
C {lab_wire.sym} 300 430 0 0 {name=l18 lab=rb_5}
N 300 370 360 370 {lab=rb_6}
C {lab_wire.sym} 360 370 0 0 {name=l19 lab=rb_6}
N 360 430 420 430 {lab=rb_7}
C {lab_wire.sym} 420 430 0 0 {name=l20 lab=rb_7}
N 420 370 480 370 {lab=rb_8}
C {lab_wire.sym} 480 370 0 0 {name=l21 lab=rb_8}
N 480 430 480 490 {lab=rb_9}
C {lab_pin.sym} 480 460 0 1 {name=l22 lab=rb_9}
N 480 550 420 550 {lab=rb_10}
C {lab_wire.sym} 480 550 0 0 {name=l23 lab=rb_10}
N 420 490 360 490 {lab=rb_11}
C {lab_wire.sym} 420 490 0 0 {name=l24 lab=rb_11}
C {lab_pin.sym} 0 370 0 0 {name=l25 lab=mid}
C {lab_pin.sym} 360 550 0 0 {name=l26 lab=dbot}
T {RB1 to RB12, 0.5u x 77u,
39.7k each} -30 316 0 0 0.22 0.22 {}
T {40 kohm units, matched
halves} -40 572 0 0 0.22 0.22 {}
T {MPD} 1310 -50 0 0 0.26 0.26 {}
T {15u/1u ng=1} 1310 -34 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MPD w=15u l=1u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1420 30 0 1 {name=l27 lab=dtop}
C {lab_pin.sym} 1380 0 0 0 {name=l28 lab=pd}
C {lab_pin.sym} 1420 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1420 0 0 1 {name=l30 lab=vdd}
T {opens the top, 0.8 kohm at
typical, the same drop as
MND so that mid stays
centred} 1360 52 0 0 0.22 0.22 {}
T {MND} 1310 350 0 0 0.26 0.26 {}
T {4u/1u ng=1} 1310 366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 400 0 0 {name=MND w=4u l=1u ng=1 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1420 370 0 1 {name=l31 lab=dbot}
C {lab_pin.sym} 1380 400 0 0 {name=l32 lab=pdb}
C {lab_pin.sym} 1420 430 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1420 400 0 1 {name=l34 lab=vss}
T {opens the bottom, 0.8 kohm
at typical, 3 mV of the
1.65 V} 1360 452 0 0 0.22 0.22 {}
T {CM} 610 350 0 0 0.26 0.26 {}
T {50u/50u ng=5} 610 366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 400 0 0 {name=CM w=50u l=50u ng=5 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 720 370 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 680 400 0 0 {name=l36 lab=mid}
C {lab_pin.sym} 720 430 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 720 400 0 1 {name=l38 lab=vss}
T {filter pole near 60 kHz} 660 452 0 0 0.22 0.22 {}
T {MT} 810 350 0 0 0.26 0.26 {}
T {20u/2u ng=4} 810 366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 400 0 0 {name=MT w=20u l=2u ng=4 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 920 370 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 880 400 0 0 {name=l40 lab=nbias}
C {lab_pin.sym} 920 430 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 920 400 0 1 {name=l42 lab=vss}
T {four bias units, 20 uA} 860 452 0 0 0.22 0.22 {}
T {MP} 710 150 0 0 0.26 0.26 {}
T {80u/4u ng=8} 710 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MP w=80u l=4u ng=8 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 820 170 0 1 {name=l43 lab=a}
C {lab_pin.sym} 780 200 0 0 {name=l44 lab=mid}
C {lab_pin.sym} 820 230 0 1 {name=l45 lab=tail}
C {lab_pin.sym} 820 200 0 1 {name=l46 lab=vss}
T {gm/Id near 14, long for
gds} 760 252 0 0 0.22 0.22 {}
T {MM} 910 150 0 0 0.26 0.26 {}
T {80u/4u ng=8} 910 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MM w=80u l=4u ng=8 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1020 170 0 1 {name=l47 lab=buf}
C {lab_pin.sym} 980 200 0 0 {name=l48 lab=buf_fb}
C {lab_pin.sym} 1020 230 0 1 {name=l49 lab=tail}
C {lab_pin.sym} 1020 200 0 1 {name=l50 lab=vss}
T {matched to MP} 960 252 0 0 0.22 0.22 {}
T {MDA} 710 -50 0 0 0.26 0.26 {}
T {4u/8u ng=1} 710 -34 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MDA w=4u l=8u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 820 30 0 1 {name=l51 lab=a}
C {lab_pin.sym} 780 0 0 0 {name=l52 lab=a}
C {lab_pin.sym} 820 -30 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l54 lab=vdd}
T {Vsg near vdd/2, low 1/f} 760 52 0 0 0.22 0.22 {}
T {MOB} 910 -50 0 0 0.26 0.26 {}
T {4u/8u ng=1} 910 -34 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MOB w=4u l=8u ng=1 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1020 30 0 1 {name=l55 lab=buf}
C {lab_pin.sym} 980 0 0 0 {name=l56 lab=a}
C {lab_pin.sym} 1020 -30 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l58 lab=vdd}
T {matched to MDA} 960 52 0 0 0.22 0.22 {}
T {CB} 1110 150 0 0 0.26 0.26 {}
T {50u/20u ng=5} 1110 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=CB w=50u l=20u ng=5 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1220 170 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l60 lab=buf}
C {lab_pin.sym} 1220 230 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l62 lab=vss}
T {dominant pole without the
thermopile} 1160 252 0 0 0.22 0.22 {}
T {MBD} 1110 350 0 0 0.26 0.26 {}
T {1u/1u ng=1} 1110 366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MBD w=1u l=1u ng=1 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1220 370 0 1 {name=l63 lab=buf}
C {lab_pin.sym} 1180 400 0 0 {name=l64 lab=pd}
C {lab_pin.sym} 1220 430 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=l66 lab=vss}
T {power-down: buf, ref and
out to 0 V; holds a node
only, so minimum size} 1160 452 0 0 0.22 0.22 {}
