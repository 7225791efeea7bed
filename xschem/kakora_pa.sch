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
C {sg13g2_pr/cap_cmim.sym} 0 420 0 0 {name=C1 model=cap_cmim w=3.2e-6 l=3.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 390 0 0 {name=l15 lab=ea}
C {devices/lab_pin.sym} 0 450 0 0 {name=l16 lab=x0}
T {weight 1} 40 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 420 0 0 {name=M1 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 390 0 1 {name=l17 lab=x0}
C {devices/lab_pin.sym} 300 420 0 0 {name=l18 lab=t0}
C {devices/lab_pin.sym} 340 450 0 1 {name=l19 lab=eb}
C {devices/lab_pin.sym} 340 420 0 1 {name=l20 lab=gnd}
T {switch of weight 1} 360 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 420 0 0 {name=C2 model=cap_cmim w=3.2e-6 l=3.2e-6 m=2 spiceprefix=X}
C {devices/lab_pin.sym} 640 390 0 0 {name=l21 lab=ea}
C {devices/lab_pin.sym} 640 450 0 0 {name=l22 lab=x1}
T {weight 2} 680 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 420 0 0 {name=M2 l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 390 0 1 {name=l23 lab=x1}
C {devices/lab_pin.sym} 940 420 0 0 {name=l24 lab=t1}
C {devices/lab_pin.sym} 980 450 0 1 {name=l25 lab=eb}
C {devices/lab_pin.sym} 980 420 0 1 {name=l26 lab=gnd}
T {switch of weight 2} 1000 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 420 0 0 {name=C3 model=cap_cmim w=3.2e-6 l=3.2e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 1280 390 0 0 {name=l27 lab=ea}
C {devices/lab_pin.sym} 1280 450 0 0 {name=l28 lab=x2}
T {weight 4} 1320 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 420 0 0 {name=M3 l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 390 0 1 {name=l29 lab=x2}
C {devices/lab_pin.sym} 1580 420 0 0 {name=l30 lab=t2}
C {devices/lab_pin.sym} 1620 450 0 1 {name=l31 lab=eb}
C {devices/lab_pin.sym} 1620 420 0 1 {name=l32 lab=gnd}
T {switch of weight 4} 1640 460 0 0 0.2 0.2 {}
T {BIAS} -40 720 0 0 0.35 0.35 {}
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
