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
T {OUTPUT PAIR} -40 -120 0 0 0.35 0.35 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=outn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=ea}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=gnd}
T {Nx=8 at 0.75 mA per emitter} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 lab=outp}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 340 30 0 1 {name=l7 lab=eb}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=gnd}
T {matches Q1} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 640 0 0 0 {name=R1 w=6e-6 l=15.92e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l9 lab=ea}
C {devices/lab_pin.sym} 640 30 0 0 {name=l10 lab=tail}
T {degeneration, linear range for the largest input} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 960 0 0 0 {name=R4 w=6e-6 l=15.92e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l11 lab=eb}
C {devices/lab_pin.sym} 960 30 0 0 {name=l12 lab=tail}
T {matches R1} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1280 0 0 0 {name=R2 w=8e-6 l=55.965e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l13 lab=vcc}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l14 lab=outn}
T {back-termination, 0.3 V drop sets the output common mode} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1600 0 0 0 {name=R3 w=8e-6 l=55.965e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l15 lab=vcc}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l16 lab=outp}
T {matches R2} 1640 40 0 0 0.2 0.2 {}
T {BIAS} -40 300 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 420 0 0 {name=M1 l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 390 0 1 {name=l17 lab=ib}
C {devices/lab_pin.sym} -20 420 0 0 {name=l18 lab=ib}
C {devices/lab_pin.sym} 20 450 0 1 {name=l19 lab=gnd}
C {devices/lab_pin.sym} 20 420 0 1 {name=l20 lab=gnd}
T {diode, high overdrive keeps the sink narrow} 40 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 420 0 0 {name=M2 l=0.5u w=300u ng=120 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 390 0 1 {name=l21 lab=tail}
C {devices/lab_pin.sym} 300 420 0 0 {name=l22 lab=ib}
C {devices/lab_pin.sym} 340 450 0 1 {name=l23 lab=gnd}
C {devices/lab_pin.sym} 340 420 0 1 {name=l24 lab=gnd}
T {common tail 12 mA, its capacitance sees only common mode} 360 460 0 0 0.2 0.2 {}
T {WIRE LOADS} -40 720 0 0 0.35 0.35 {}
C {devices/capa.sym} 0 840 0 0 {name=C1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
T {wire load estimate} 20 830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 810 0 0 {name=l25 lab=outp}
C {devices/lab_pin.sym} 0 870 0 0 {name=l26 lab=gnd}
C {devices/capa.sym} 320 840 0 0 {name=C2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
T {wire load estimate} 340 830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 810 0 0 {name=l27 lab=outn}
C {devices/lab_pin.sym} 320 870 0 0 {name=l28 lab=gnd}
