v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage2  (typed by xschem/draw.py from stage2.list)} -360 -260 0 0 0.6 0.6 {}
C {iopin.sym} -360 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -360 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -360 80 0 0 {name=p3 lab=pbias}
C {ipin.sym} -360 120 0 0 {name=p4 lab=ncas}
C {ipin.sym} -360 160 0 0 {name=p5 lab=pcas}
C {ipin.sym} -360 200 0 0 {name=p6 lab=inp}
C {iopin.sym} -360 240 0 0 {name=p7 lab=ref}
C {opin.sym} -360 280 0 0 {name=p8 lab=out2}
C {ipin.sym} -360 320 0 0 {name=p9 lab=fb2}
T {MT} 210 -50 0 0 0.26 0.26 {}
T {80u/2u ng=8} 210 -34 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MT w=80u l=2u ng=8 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 320 30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 320 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=vdd}
T {eight bias units, 40 uA} 260 52 0 0 0.22 0.22 {}
T {MP} 310 150 0 0 0.26 0.26 {}
T {600u/1u ng=6} 310 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=MP w=600u l=1u ng=6 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 420 230 0 1 {name=l5 lab=b}
C {lab_pin.sym} 380 200 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 420 170 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 420 200 0 1 {name=l8 lab=tail}
T {gm2 above 0.45 mS in weak
inversion} 360 252 0 0 0.22 0.22 {}
T {MM} 110 150 0 0 0.26 0.26 {}
T {600u/1u ng=6} 110 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=MM w=600u l=1u ng=6 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 220 230 0 1 {name=l9 lab=a}
C {lab_pin.sym} 180 200 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 220 170 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 220 200 0 1 {name=l12 lab=tail}
T {matched to MP} 160 252 0 0 0.22 0.22 {}
T {MDA} 110 750 0 0 0.26 0.26 {}
T {40u/8u ng=4} 110 766 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 800 0 0 {name=MDA w=40u l=8u ng=4 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 220 770 0 1 {name=l13 lab=a}
C {lab_pin.sym} 180 800 0 0 {name=l14 lab=a}
C {lab_pin.sym} 220 830 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 800 0 1 {name=l16 lab=vss}
T {diode, long for matching} 160 852 0 0 0.22 0.22 {}
T {MDB} 310 750 0 0 0.26 0.26 {}
T {40u/8u ng=4} 310 766 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 800 0 0 {name=MDB w=40u l=8u ng=4 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 420 770 0 1 {name=l17 lab=b}
C {lab_pin.sym} 380 800 0 0 {name=l18 lab=b}
C {lab_pin.sym} 420 830 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 420 800 0 1 {name=l20 lab=vss}
T {diode, long for matching} 360 852 0 0 0.22 0.22 {}
T {MOA} 510 750 0 0 0.26 0.26 {}
T {120u/8u ng=12} 510 766 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 800 0 0 {name=MOA w=120u l=8u ng=12 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 620 770 0 1 {name=l21 lab=ca}
C {lab_pin.sym} 580 800 0 0 {name=l22 lab=a}
C {lab_pin.sym} 620 830 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 800 0 1 {name=l24 lab=vss}
T {three diode copies, B = 3} 560 852 0 0 0.22 0.22 {}
T {MOB} 710 750 0 0 0.26 0.26 {}
T {120u/8u ng=12} 710 766 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 800 0 0 {name=MOB w=120u l=8u ng=12 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 820 770 0 1 {name=l25 lab=cb}
C {lab_pin.sym} 780 800 0 0 {name=l26 lab=b}
C {lab_pin.sym} 820 830 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 820 800 0 1 {name=l28 lab=vss}
T {three diode copies, B = 3} 760 852 0 0 0.22 0.22 {}
T {MCA} 510 550 0 0 0.26 0.26 {}
T {240u/1u ng=12} 510 566 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MCA w=240u l=1u ng=12 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 620 570 0 1 {name=l29 lab=x}
C {lab_pin.sym} 580 600 0 0 {name=l30 lab=ncas}
C {lab_pin.sym} 620 630 0 1 {name=l31 lab=ca}
C {lab_pin.sym} 620 600 0 1 {name=l32 lab=vss}
T {cascode at bias density,
60 uA} 560 652 0 0 0.22 0.22 {}
T {MCB} 710 550 0 0 0.26 0.26 {}
T {240u/1u ng=12} 710 566 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MCB w=240u l=1u ng=12 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 820 570 0 1 {name=l33 lab=out2}
C {lab_pin.sym} 780 600 0 0 {name=l34 lab=ncas}
C {lab_pin.sym} 820 630 0 1 {name=l35 lab=cb}
C {lab_pin.sym} 820 600 0 1 {name=l36 lab=vss}
T {cascode at bias density,
60 uA} 760 652 0 0 0.22 0.22 {}
T {MPX} 510 150 0 0 0.26 0.26 {}
T {120u/6u ng=12} 510 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MPX w=120u l=6u ng=12 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 620 230 0 1 {name=l37 lab=px}
C {lab_pin.sym} 580 200 0 0 {name=l38 lab=x}
C {lab_pin.sym} 620 170 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 620 200 0 1 {name=l40 lab=vdd}
T {low overdrive for swing} 560 252 0 0 0.22 0.22 {}
T {MPO} 710 150 0 0 0.26 0.26 {}
T {120u/6u ng=12} 710 166 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=MPO w=120u l=6u ng=12 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 820 230 0 1 {name=l41 lab=po}
C {lab_pin.sym} 780 200 0 0 {name=l42 lab=x}
C {lab_pin.sym} 820 170 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 820 200 0 1 {name=l44 lab=vdd}
T {matched to MPX} 760 252 0 0 0.22 0.22 {}
T {MQX} 510 350 0 0 0.26 0.26 {}
T {240u/1u ng=12} 510 366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=MQX w=240u l=1u ng=12 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 620 430 0 1 {name=l45 lab=x}
C {lab_pin.sym} 580 400 0 0 {name=l46 lab=pcas}
C {lab_pin.sym} 620 370 0 1 {name=l47 lab=px}
C {lab_pin.sym} 620 400 0 1 {name=l48 lab=vdd}
T {cascode at bias density,
60 uA} 560 452 0 0 0.22 0.22 {}
T {MQO} 710 350 0 0 0.26 0.26 {}
T {240u/1u ng=12} 710 366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=MQO w=240u l=1u ng=12 model=sg13_hv_pmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 820 430 0 1 {name=l49 lab=out2}
C {lab_pin.sym} 780 400 0 0 {name=l50 lab=pcas}
C {lab_pin.sym} 820 370 0 1 {name=l51 lab=po}
C {lab_pin.sym} 820 400 0 1 {name=l52 lab=vdd}
T {cascode at bias density,
60 uA} 760 452 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=RF1 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1360 0 2 0 {name=RF2 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1420 0 0 0 {name=RF3 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1480 0 2 0 {name=RF4 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1540 0 0 0 {name=RF5 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1600 0 2 0 {name=RF6 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1660 0 0 0 {name=RF7 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1720 0 2 0 {name=RF8 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1780 0 0 0 {name=RF9 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1780 120 0 0 {name=RF10 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1720 120 2 0 {name=RF11 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1660 120 0 0 {name=RF12 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1600 120 2 0 {name=RF13 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1540 120 0 0 {name=RF14 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1480 120 2 0 {name=RF15 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1420 120 0 0 {name=RF16 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1360 120 2 0 {name=RF17 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1300 120 0 0 {name=RF18 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1300 240 0 0 {name=RF19 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1360 240 2 0 {name=RF20 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1420 240 0 0 {name=RF21 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1480 240 2 0 {name=RF22 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1540 240 0 0 {name=RF23 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1600 240 2 0 {name=RF24 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1660 240 0 0 {name=RF25 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1720 240 2 0 {name=RF26 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1780 240 0 0 {name=RF27 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1780 360 0 0 {name=RF28 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1720 360 2 0 {name=RF29 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1660 360 0 0 {name=RF30 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1600 360 2 0 {name=RF31 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1540 360 0 0 {name=RF32 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1480 360 2 0 {name=RF33 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1420 360 0 0 {name=RF34 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1360 360 2 0 {name=RF35 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1300 360 0 0 {name=RF36 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1300 480 0 0 {name=RF37 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1360 480 2 0 {name=RF38 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1420 480 0 0 {name=RF39 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1480 480 2 0 {name=RF40 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1540 480 0 0 {name=RF41 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1600 480 2 0 {name=RF42 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1660 480 0 0 {name=RF43 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1720 480 2 0 {name=RF44 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1780 480 0 0 {name=RF45 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1780 600 0 0 {name=RF46 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1720 600 2 0 {name=RF47 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1660 600 0 0 {name=RF48 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1600 600 2 0 {name=RF49 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1540 600 0 0 {name=RF50 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1480 600 2 0 {name=RF51 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1420 600 0 0 {name=RF52 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1360 600 2 0 {name=RF53 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1300 600 0 0 {name=RF54 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1300 720 0 0 {name=RF55 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1360 720 2 0 {name=RF56 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1420 720 0 0 {name=RF57 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1480 720 2 0 {name=RF58 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1540 720 0 0 {name=RF59 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1600 720 2 0 {name=RF60 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1660 720 0 0 {name=RF61 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1720 720 2 0 {name=RF62 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1780 720 0 0 {name=RF63 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1780 840 0 0 {name=RF64 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
N 1300 30 1360 30 {lab=rf_1}
C {lab_wire.sym} 1360 30 0 0 {name=l53 lab=rf_1}
N 1360 -30 1420 -30 {lab=rf_2}
C {lab_wire.sym} 1420 -30 0 0 {name=l54 lab=rf_2}
N 1420 30 1480 30 {lab=rf_3}
C {lab_wire.sym} 1480 30 0 0 {name=l55 lab=rf_3}
N 1480 -30 1540 -30 {lab=rf_4}
C {lab_wire.sym} 1540 -30 0 0 {name=l56 lab=rf_4}
N 1540 30 1600 30 {lab=rf_5}
C {lab_wire.sym} 1600 30 0 0 {name=l57 lab=rf_5}
N 1600 -30 1660 -30 {lab=rf_6}
C {lab_wire.sym} 1660 -30 0 0 {name=l58 lab=rf_6}
N 1660 30 1720 30 {lab=rf_7}
C {lab_wire.sym} 1720 30 0 0 {name=l59 lab=rf_7}
N 1720 -30 1780 -30 {lab=rf_8}
C {lab_wire.sym} 1780 -30 0 0 {name=l60 lab=rf_8}
N 1780 30 1780 90 {lab=rf_9}
C {lab_pin.sym} 1780 60 0 1 {name=l61 lab=rf_9}
N 1780 150 1720 150 {lab=rf_10}
C {lab_wire.sym} 1780 150 0 0 {name=l62 lab=rf_10}
N 1720 90 1660 90 {lab=rf_11}
C {lab_wire.sym} 1720 90 0 0 {name=l63 lab=rf_11}
N 1660 150 1600 150 {lab=rf_12}
C {lab_wire.sym} 1660 150 0 0 {name=l64 lab=rf_12}
N 1600 90 1540 90 {lab=rf_13}
C {lab_wire.sym} 1600 90 0 0 {name=l65 lab=rf_13}
N 1540 150 1480 150 {lab=rf_14}
C {lab_wire.sym} 1540 150 0 0 {name=l66 lab=rf_14}
N 1480 90 1420 90 {lab=rf_15}
C {lab_wire.sym} 1480 90 0 0 {name=l67 lab=rf_15}
N 1420 150 1360 150 {lab=rf_16}
C {lab_wire.sym} 1420 150 0 0 {name=l68 lab=rf_16}
N 1360 90 1300 90 {lab=rf_17}
C {lab_wire.sym} 1360 90 0 0 {name=l69 lab=rf_17}
N 1300 150 1300 210 {lab=rf_18}
C {lab_pin.sym} 1300 180 0 0 {name=l70 lab=rf_18}
N 1300 270 1360 270 {lab=rf_19}
C {lab_wire.sym} 1360 270 0 0 {name=l71 lab=rf_19}
N 1360 210 1420 210 {lab=rf_20}
C {lab_wire.sym} 1420 210 0 0 {name=l72 lab=rf_20}
N 1420 270 1480 270 {lab=rf_21}
C {lab_wire.sym} 1480 270 0 0 {name=l73 lab=rf_21}
N 1480 210 1540 210 {lab=rf_22}
C {lab_wire.sym} 1540 210 0 0 {name=l74 lab=rf_22}
N 1540 270 1600 270 {lab=rf_23}
C {lab_wire.sym} 1600 270 0 0 {name=l75 lab=rf_23}
N 1600 210 1660 210 {lab=rf_24}
C {lab_wire.sym} 1660 210 0 0 {name=l76 lab=rf_24}
N 1660 270 1720 270 {lab=rf_25}
C {lab_wire.sym} 1720 270 0 0 {name=l77 lab=rf_25}
N 1720 210 1780 210 {lab=rf_26}
C {lab_wire.sym} 1780 210 0 0 {name=l78 lab=rf_26}
N 1780 270 1780 330 {lab=rf_27}
C {lab_pin.sym} 1780 300 0 1 {name=l79 lab=rf_27}
N 1780 390 1720 390 {lab=rf_28}
C {lab_wire.sym} 1780 390 0 0 {name=l80 lab=rf_28}
N 1720 330 1660 330 {lab=rf_29}
C {lab_wire.sym} 1720 330 0 0 {name=l81 lab=rf_29}
N 1660 390 1600 390 {lab=rf_30}
C {lab_wire.sym} 1660 390 0 0 {name=l82 lab=rf_30}
N 1600 330 1540 330 {lab=rf_31}
C {lab_wire.sym} 1600 330 0 0 {name=l83 lab=rf_31}
N 1540 390 1480 390 {lab=rf_32}
C {lab_wire.sym} 1540 390 0 0 {name=l84 lab=rf_32}
N 1480 330 1420 330 {lab=rf_33}
C {lab_wire.sym} 1480 330 0 0 {name=l85 lab=rf_33}
N 1420 390 1360 390 {lab=rf_34}
C {lab_wire.sym} 1420 390 0 0 {name=l86 lab=rf_34}
N 1360 330 1300 330 {lab=rf_35}
C {lab_wire.sym} 1360 330 0 0 {name=l87 lab=rf_35}
N 1300 390 1300 450 {lab=rf_36}
C {lab_pin.sym} 1300 420 0 0 {name=l88 lab=rf_36}
N 1300 510 1360 510 {lab=rf_37}
C {lab_wire.sym} 1360 510 0 0 {name=l89 lab=rf_37}
N 1360 450 1420 450 {lab=rf_38}
C {lab_wire.sym} 1420 450 0 0 {name=l90 lab=rf_38}
N 1420 510 1480 510 {lab=rf_39}
C {lab_wire.sym} 1480 510 0 0 {name=l91 lab=rf_39}
N 1480 450 1540 450 {lab=rf_40}
C {lab_wire.sym} 1540 450 0 0 {name=l92 lab=rf_40}
N 1540 510 1600 510 {lab=rf_41}
C {lab_wire.sym} 1600 510 0 0 {name=l93 lab=rf_41}
N 1600 450 1660 450 {lab=rf_42}
C {lab_wire.sym} 1660 450 0 0 {name=l94 lab=rf_42}
N 1660 510 1720 510 {lab=rf_43}
C {lab_wire.sym} 1720 510 0 0 {name=l95 lab=rf_43}
N 1720 450 1780 450 {lab=rf_44}
C {lab_wire.sym} 1780 450 0 0 {name=l96 lab=rf_44}
N 1780 510 1780 570 {lab=rf_45}
C {lab_pin.sym} 1780 540 0 1 {name=l97 lab=rf_45}
N 1780 630 1720 630 {lab=rf_46}
C {lab_wire.sym} 1780 630 0 0 {name=l98 lab=rf_46}
N 1720 570 1660 570 {lab=rf_47}
C {lab_wire.sym} 1720 570 0 0 {name=l99 lab=rf_47}
N 1660 630 1600 630 {lab=rf_48}
C {lab_wire.sym} 1660 630 0 0 {name=l100 lab=rf_48}
N 1600 570 1540 570 {lab=rf_49}
C {lab_wire.sym} 1600 570 0 0 {name=l101 lab=rf_49}
N 1540 630 1480 630 {lab=rf_50}
C {lab_wire.sym} 1540 630 0 0 {name=l102 lab=rf_50}
N 1480 570 1420 570 {lab=rf_51}
C {lab_wire.sym} 1480 570 0 0 {name=l103 lab=rf_51}
N 1420 630 1360 630 {lab=rf_52}
C {lab_wire.sym} 1420 630 0 0 {name=l104 lab=rf_52}
N 1360 570 1300 570 {lab=rf_53}
C {lab_wire.sym} 1360 570 0 0 {name=l105 lab=rf_53}
N 1300 630 1300 690 {lab=rf_54}
C {lab_pin.sym} 1300 660 0 0 {name=l106 lab=rf_54}
N 1300 750 1360 750 {lab=rf_55}
C {lab_wire.sym} 1360 750 0 0 {name=l107 lab=rf_55}
N 1360 690 1420 690 {lab=rf_56}
C {lab_wire.sym} 1420 690 0 0 {name=l108 lab=rf_56}
N 1420 750 1480 750 {lab=rf_57}
C {lab_wire.sym} 1480 750 0 0 {name=l109 lab=rf_57}
N 1480 690 1540 690 {lab=rf_58}
C {lab_wire.sym} 1540 690 0 0 {name=l110 lab=rf_58}
N 1540 750 1600 750 {lab=rf_59}
C {lab_wire.sym} 1600 750 0 0 {name=l111 lab=rf_59}
N 1600 690 1660 690 {lab=rf_60}
C {lab_wire.sym} 1660 690 0 0 {name=l112 lab=rf_60}
N 1660 750 1720 750 {lab=rf_61}
C {lab_wire.sym} 1720 750 0 0 {name=l113 lab=rf_61}
N 1720 690 1780 690 {lab=rf_62}
C {lab_wire.sym} 1780 690 0 0 {name=l114 lab=rf_62}
N 1780 750 1780 810 {lab=rf_63}
C {lab_pin.sym} 1780 780 0 1 {name=l115 lab=rf_63}
C {lab_pin.sym} 1300 -30 0 0 {name=l116 lab=fb2}
C {lab_pin.sym} 1780 870 0 0 {name=l117 lab=inn}
T {RF1 to RF64, 0.5u x 77u,
39.7k each} 1270 -84 0 0 0.22 0.22 {}
T {40 kohm units, so that a
kick at out sends half the
current into ref} 1260 892 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 1300 1200 0 0 {name=RG1 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1360 1200 2 0 {name=RG2 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1 hide_texts=true}
N 1300 1230 1360 1230 {lab=rg_1}
C {lab_wire.sym} 1360 1230 0 0 {name=l118 lab=rg_1}
C {lab_pin.sym} 1300 1170 0 0 {name=l119 lab=inn}
C {lab_pin.sym} 1360 1170 0 1 {name=l120 lab=ref}
T {RG1 to RG2, 0.5u x 77u,
39.7k each} 1270 1116 0 0 0.22 0.22 {}
T {same unit as Rf2, 80 kohm
adds 1 nV/rtHz at the
channel input} 1260 1252 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 2000 1200 0 0 {name=RD1 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2000 1170 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 2000 1230 0 0 {name=l122 lab=vss}
T {array end dummy} 1960 1252 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 2200 1200 0 0 {name=RD2 w=0.5u l=77u b=0 body=vss value=39.7k model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 2200 1170 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 2200 1230 0 0 {name=l124 lab=vss}
T {array end dummy} 2160 1252 0 0 0.22 0.22 {}
T {CF} 1615 1171 0 0 0.26 0.26 {}
T {cap_cmim
10u x 10u
C=152f} 1615 1188 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1200 0 0 {name=CF w=10u l=10u model=cap_cmim spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1600 1170 0 0 {name=l125 lab=fb2}
C {lab_pin.sym} 1600 1230 0 0 {name=l126 lab=inn}
T {lead, 1.56 times Cf Rf =
Cin Rg, so stage 2 keeps
its margin on the 40 kohm
units} 1560 1252 0 0 0.22 0.22 {}
T {CC} 910 350 0 0 0.26 0.26 {}
T {400u/10u ng=40} 910 366 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 400 0 0 {name=CC w=400u l=10u ng=40 model=sg13_hv_nmos spiceprefix=X m=1 hide_texts=true}
C {lab_pin.sym} 1020 370 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 980 400 0 0 {name=l128 lab=out2}
C {lab_pin.sym} 1020 430 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 1020 400 0 1 {name=l130 lab=vss}
T {MOS load beside the 10 pF
to 12 pF, 10 um for low
series R} 960 452 0 0 0.22 0.22 {}
