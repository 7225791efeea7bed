v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=ib}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=t0}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=t1}
C {devices/iopin.sym} -400 -260 0 0 {name=p8 lab=t2}
C {devices/iopin.sym} -400 -240 0 0 {name=p9 lab=vcc}
C {devices/iopin.sym} -400 -220 0 0 {name=p10 lab=gnd}
T {DEGENERATED PAIR} -40 -120 0 0 0.35 0.35 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=outn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=ea}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=gnd}
T {Nx=3 at 0.83 mA per emitter} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 lab=outp}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 340 30 0 1 {name=l7 lab=eb}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=gnd}
T {matches Q1} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 640 0 0 0 {name=R1 w=2e-6 l=36.075e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l9 lab=ea}
C {devices/lab_pin.sym} 640 30 0 0 {name=l10 lab=eb}
T {resistive degeneration, sets the peaking range} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 960 0 0 0 {name=R2 w=4e-6 l=84.68e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l11 lab=vcc}
C {devices/lab_pin.sym} 960 30 0 0 {name=l12 lab=outn}
T {0.38 V drop sets the buffer base level} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1280 0 0 0 {name=R3 w=4e-6 l=84.68e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l13 lab=vcc}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l14 lab=outp}
T {matches R2} 1320 40 0 0 0.2 0.2 {}
T {PEAKING BANK} -40 300 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 0 420 0 0 {name=C1A model=cap_cmim w=3.2e-6 l=3.2e-6 m=2 spiceprefix=X}
C {devices/lab_pin.sym} 0 390 0 0 {name=l101 lab=ea}
C {devices/lab_pin.sym} 0 450 0 0 {name=l102 lab=x0a}
C {sg13g2_pr/cap_cmim.sym} 560 420 0 0 {name=C1B model=cap_cmim w=3.2e-6 l=3.2e-6 m=2 spiceprefix=X}
C {devices/lab_pin.sym} 560 390 0 0 {name=l103 lab=eb}
C {devices/lab_pin.sym} 560 450 0 0 {name=l104 lab=x0b}
T {weight 1, half on each emitter, in series} 40 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 560 0 0 {name=M1 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 300 530 0 1 {name=l105 lab=x0a}
C {devices/lab_pin.sym} 260 560 0 0 {name=l106 lab=t0}
C {devices/lab_pin.sym} 300 590 0 1 {name=l107 lab=x0b}
C {devices/lab_pin.sym} 300 560 0 1 {name=l108 lab=gnd}
T {switch of weight 1, between the halves} 320 600 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 80 660 0 0 {name=RB0A w=0.5e-6 l=18e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 80 630 0 0 {name=l109 lab=x0a}
C {devices/lab_pin.sym} 80 690 0 0 {name=l110 lab=gnd}
C {sg13g2_pr/rhigh.sym} 640 660 0 0 {name=RB0B w=0.5e-6 l=18e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 630 0 0 {name=l111 lab=x0b}
C {devices/lab_pin.sym} 640 690 0 0 {name=l112 lab=gnd}
T {50 kohm DC path for the switch nodes} 120 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 420 0 0 {name=C2A model=cap_cmim w=3.2e-6 l=3.2e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 1120 390 0 0 {name=l113 lab=ea}
C {devices/lab_pin.sym} 1120 450 0 0 {name=l114 lab=x1a}
C {sg13g2_pr/cap_cmim.sym} 1680 420 0 0 {name=C2B model=cap_cmim w=3.2e-6 l=3.2e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 1680 390 0 0 {name=l115 lab=eb}
C {devices/lab_pin.sym} 1680 450 0 0 {name=l116 lab=x1b}
T {weight 2, half on each emitter, in series} 1160 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 560 0 0 {name=M2 l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 530 0 1 {name=l117 lab=x1a}
C {devices/lab_pin.sym} 1380 560 0 0 {name=l118 lab=t1}
C {devices/lab_pin.sym} 1420 590 0 1 {name=l119 lab=x1b}
C {devices/lab_pin.sym} 1420 560 0 1 {name=l120 lab=gnd}
T {switch of weight 2, between the halves} 1440 600 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 660 0 0 {name=RB1A w=0.5e-6 l=18e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l121 lab=x1a}
C {devices/lab_pin.sym} 1200 690 0 0 {name=l122 lab=gnd}
C {sg13g2_pr/rhigh.sym} 1760 660 0 0 {name=RB1B w=0.5e-6 l=18e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1760 630 0 0 {name=l123 lab=x1b}
C {devices/lab_pin.sym} 1760 690 0 0 {name=l124 lab=gnd}
T {50 kohm DC path for the switch nodes} 1240 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2240 420 0 0 {name=C3A model=cap_cmim w=3.2e-6 l=3.2e-6 m=8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 390 0 0 {name=l125 lab=ea}
C {devices/lab_pin.sym} 2240 450 0 0 {name=l126 lab=x2a}
C {sg13g2_pr/cap_cmim.sym} 2800 420 0 0 {name=C3B model=cap_cmim w=3.2e-6 l=3.2e-6 m=8 spiceprefix=X}
C {devices/lab_pin.sym} 2800 390 0 0 {name=l127 lab=eb}
C {devices/lab_pin.sym} 2800 450 0 0 {name=l128 lab=x2b}
T {weight 4, half on each emitter, in series} 2280 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 560 0 0 {name=M3 l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 530 0 1 {name=l129 lab=x2a}
C {devices/lab_pin.sym} 2500 560 0 0 {name=l130 lab=t2}
C {devices/lab_pin.sym} 2540 590 0 1 {name=l131 lab=x2b}
C {devices/lab_pin.sym} 2540 560 0 1 {name=l132 lab=gnd}
T {switch of weight 4, between the halves} 2560 600 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2320 660 0 0 {name=RB2A w=0.5e-6 l=18e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2320 630 0 0 {name=l133 lab=x2a}
C {devices/lab_pin.sym} 2320 690 0 0 {name=l134 lab=gnd}
C {sg13g2_pr/rhigh.sym} 2880 660 0 0 {name=RB2B w=0.5e-6 l=18e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2880 630 0 0 {name=l135 lab=x2b}
C {devices/lab_pin.sym} 2880 690 0 0 {name=l136 lab=gnd}
T {50 kohm DC path for the switch nodes} 2360 700 0 0 0.2 0.2 {}
T {BIAS} -40 760 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 840 0 0 {name=M4 l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 1 {name=l33 lab=ib}
C {devices/lab_pin.sym} -20 840 0 0 {name=l34 lab=ib}
C {devices/lab_pin.sym} 20 870 0 1 {name=l35 lab=gnd}
C {devices/lab_pin.sym} 20 840 0 1 {name=l36 lab=gnd}
T {diode, high overdrive keeps the sinks narrow} 40 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 840 0 0 {name=M5 l=0.5u w=62.5u ng=25 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 810 0 1 {name=l37 lab=ea}
C {devices/lab_pin.sym} 300 840 0 0 {name=l38 lab=ib}
C {devices/lab_pin.sym} 340 870 0 1 {name=l39 lab=gnd}
C {devices/lab_pin.sym} 340 840 0 1 {name=l40 lab=gnd}
T {split tail 2.5 mA, narrow to keep its drain capacitance small} 360 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 840 0 0 {name=M6 l=0.5u w=62.5u ng=25 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 810 0 1 {name=l41 lab=eb}
C {devices/lab_pin.sym} 620 840 0 0 {name=l42 lab=ib}
C {devices/lab_pin.sym} 660 870 0 1 {name=l43 lab=gnd}
C {devices/lab_pin.sym} 660 840 0 1 {name=l44 lab=gnd}
T {matches M5} 680 880 0 0 0.2 0.2 {}
T {WIRE LOADS} -40 1140 0 0 0.35 0.35 {}
C {devices/capa.sym} 0 1260 0 0 {name=C4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
T {wire load estimate} 20 1250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l45 lab=outp}
C {devices/lab_pin.sym} 0 1290 0 0 {name=l46 lab=gnd}
C {devices/capa.sym} 320 1260 0 0 {name=C5 m=1 value=5f footprint=1206 device="ceramic capacitor"}
T {wire load estimate} 340 1250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l47 lab=outn}
C {devices/lab_pin.sym} 320 1290 0 0 {name=l48 lab=gnd}
C {devices/capa.sym} 640 1260 0 0 {name=C6 m=1 value=3f footprint=1206 device="ceramic capacitor"}
T {wire load estimate} 660 1250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 640 1230 0 0 {name=l49 lab=ea}
C {devices/lab_pin.sym} 640 1290 0 0 {name=l50 lab=gnd}
C {devices/capa.sym} 960 1260 0 0 {name=C7 m=1 value=3f footprint=1206 device="ceramic capacitor"}
T {wire load estimate} 980 1250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 1230 0 0 {name=l51 lab=eb}
C {devices/lab_pin.sym} 960 1290 0 0 {name=l52 lab=gnd}
