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
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=vcc}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=gnd}
T {TRANSCONDUCTANCE STAGE} -40 -120 0 0 0.35 0.35 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=xn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=ea}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=gnd}
T {Nx=2 at 0.5 mA per emitter} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 lab=xp}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 340 30 0 1 {name=l7 lab=eb}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=gnd}
T {matches Q1} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 640 0 0 0 {name=R1 w=6e-6 l=7.335e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l9 lab=ea}
C {devices/lab_pin.sym} 640 30 0 0 {name=l10 lab=eb}
T {small degeneration, CH gain about 13 dB} 680 40 0 0 0.2 0.2 {}
T {TRANSIMPEDANCE STAGE} -40 300 0 0 0.35 0.35 {}
C {sg13g2_pr/npn13G2.sym} 0 420 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 20 390 0 1 {name=l11 lab=outp}
C {devices/lab_pin.sym} -20 420 0 0 {name=l12 lab=xn}
C {devices/lab_pin.sym} 20 450 0 1 {name=l13 lab=tail}
C {devices/lab_pin.sym} 20 420 0 1 {name=l14 lab=gnd}
T {Nx=2 at 1 mA per emitter} 40 460 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 420 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 340 390 0 1 {name=l15 lab=outn}
C {devices/lab_pin.sym} 300 420 0 0 {name=l16 lab=xp}
C {devices/lab_pin.sym} 340 450 0 1 {name=l17 lab=tail}
C {devices/lab_pin.sym} 340 420 0 1 {name=l18 lab=gnd}
T {matches Q3} 360 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 640 420 0 0 {name=R2 w=2e-6 l=90.63e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 390 0 0 {name=l19 lab=outp}
C {devices/lab_pin.sym} 640 450 0 0 {name=l20 lab=xn}
T {shunt feedback, sets the transimpedance} 680 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 960 420 0 0 {name=R3 w=2e-6 l=90.63e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 390 0 0 {name=l21 lab=outn}
C {devices/lab_pin.sym} 960 450 0 0 {name=l22 lab=xp}
T {matches R2} 1000 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1280 420 0 0 {name=R4 w=4e-6 l=113.32e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 390 0 0 {name=l23 lab=vcc}
C {devices/lab_pin.sym} 1280 450 0 0 {name=l24 lab=outp}
T {3 mA, 0.6 V drop sets the PA base level} 1320 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1600 420 0 0 {name=R5 w=4e-6 l=113.32e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 390 0 0 {name=l25 lab=vcc}
C {devices/lab_pin.sym} 1600 450 0 0 {name=l26 lab=outn}
T {matches R4} 1640 460 0 0 0.2 0.2 {}
T {BIAS} -40 720 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 840 0 0 {name=M1 l=0.5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 1 {name=l27 lab=ib}
C {devices/lab_pin.sym} -20 840 0 0 {name=l28 lab=ib}
C {devices/lab_pin.sym} 20 870 0 1 {name=l29 lab=gnd}
C {devices/lab_pin.sym} 20 840 0 1 {name=l30 lab=gnd}
T {diode, 100 uA at about 0.3 V overdrive} 40 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 840 0 0 {name=M2 l=0.5u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 810 0 1 {name=l31 lab=ea}
C {devices/lab_pin.sym} 300 840 0 0 {name=l32 lab=ib}
C {devices/lab_pin.sym} 340 870 0 1 {name=l33 lab=gnd}
C {devices/lab_pin.sym} 340 840 0 1 {name=l34 lab=gnd}
T {split tail 1 mA} 360 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 840 0 0 {name=M3 l=0.5u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 810 0 1 {name=l35 lab=eb}
C {devices/lab_pin.sym} 620 840 0 0 {name=l36 lab=ib}
C {devices/lab_pin.sym} 660 870 0 1 {name=l37 lab=gnd}
C {devices/lab_pin.sym} 660 840 0 1 {name=l38 lab=gnd}
T {split tail 1 mA} 680 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 840 0 0 {name=M4 l=0.5u w=200u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 810 0 1 {name=l39 lab=tail}
C {devices/lab_pin.sym} 940 840 0 0 {name=l40 lab=ib}
C {devices/lab_pin.sym} 980 870 0 1 {name=l41 lab=gnd}
C {devices/lab_pin.sym} 980 840 0 1 {name=l42 lab=gnd}
T {tail 4 mA, 1 mA per emitter} 1000 880 0 0 0.2 0.2 {}
T {WIRE LOADS} -40 1140 0 0 0.35 0.35 {}
C {devices/capa.sym} 0 1260 0 0 {name=C1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
T {wire load estimate} 20 1250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l43 lab=xn}
C {devices/lab_pin.sym} 0 1290 0 0 {name=l44 lab=gnd}
C {devices/capa.sym} 320 1260 0 0 {name=C2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
T {wire load estimate} 340 1250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l45 lab=xp}
C {devices/lab_pin.sym} 320 1290 0 0 {name=l46 lab=gnd}
C {devices/capa.sym} 640 1260 0 0 {name=C3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
T {wire load estimate} 660 1250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 640 1230 0 0 {name=l47 lab=outp}
C {devices/lab_pin.sym} 640 1290 0 0 {name=l48 lab=gnd}
C {devices/capa.sym} 960 1260 0 0 {name=C4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
T {wire load estimate} 980 1250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 1230 0 0 {name=l49 lab=outn}
C {devices/lab_pin.sym} 960 1290 0 0 {name=l50 lab=gnd}
