v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {DEGENERATED PAIR} -560 -530 0 0 0.35 0.35 {}
T {PEAKING BANK} 560 -130 0 0 0.35 0.35 {}
T {BIAS} -560 540 0 0 0.35 0.35 {}
C {devices/ipin.sym} -600 -160 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -600 -80 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 1740 -300 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 1740 -340 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -600 340 0 0 {name=p5 lab=ib}
C {devices/ipin.sym} -600 180 0 0 {name=p6 lab=t0}
C {devices/ipin.sym} -600 220 0 0 {name=p7 lab=t1}
C {devices/ipin.sym} -600 260 0 0 {name=p8 lab=t2}
C {devices/iopin.sym} -620 -560 0 1 {name=p9 lab=vcc}
C {devices/iopin.sym} -620 580 0 1 {name=p10 lab=gnd}
C {devices/lab_pin.sym} -540 180 0 1 {name=l1 lab=t0}
C {devices/lab_pin.sym} -540 220 0 1 {name=l2 lab=t1}
C {devices/lab_pin.sym} -540 260 0 1 {name=l3 lab=t2}
C {sg13g2_pr/npn13G2.sym} -200 -160 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=3}
T {Nx=3 at 0.83 mA
per emitter} -420 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -160 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=3}
T {matches Q1} 250 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} -180 -420 0 0 {name=R2 w=4e-6 l=84.68e-6 model=rsil body=gnd spiceprefix=X b=0 m=1 value=""}
T {0.38 V drop sets the
buffer base level} -500 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 180 -420 0 0 {name=R3 w=4e-6 l=84.68e-6 model=rsil body=gnd spiceprefix=X b=0 m=1 value=""}
T {matches R2} 330 -430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -120 -160 0 1 {name=l4 lab=gnd}
C {devices/lab_pin.sym} 120 -160 0 0 {name=l5 lab=gnd}
C {devices/lab_wire.sym} -180 100 3 0 {name=l6 lab=ea}
C {devices/lab_wire.sym} 180 100 3 0 {name=l7 lab=eb}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 460 0 1 {name=M5 l=0.5u w=62.5u ng=25 m=1 model=sg13_hv_nmos spiceprefix=X}
T {split tail 2.5 mA, narrow to keep
its drain capacitance small} -560 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 460 0 0 {name=M4 l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {diode, high overdrive
keeps the sinks narrow} -160 515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 460 0 0 {name=M6 l=0.5u w=62.5u ng=25 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matches M5} 270 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 420 140 0 0 {name=R1 w=2e-6 l=36.075e-6 model=rsil body=gnd spiceprefix=X b=0 m=1 value=""}
T {resistive degeneration,
sets the peaking range} 440 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 30 0 0 {name=C1A model=cap_cmim w=3.2e-6 l=3.2e-6 m=2 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 120 0 0 {name=M1 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {switch of weight 1, between the halves} 640 335 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 240 2 1 {name=C1B model=cap_cmim w=3.2e-6 l=3.2e-6 m=2 spiceprefix=X}
T {weight 1, half on each emitter, in series} 640 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 820 100 0 0 {name=RB0A w=0.5e-6 l=18e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1 value=""}
C {sg13g2_pr/rhigh.sym} 820 210 0 0 {name=RB0B w=0.5e-6 l=18e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1 value=""}
T {50 kohm DC path for the switch nodes} 640 350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 150 0 1 {name=l8 lab=gnd}
C {devices/lab_pin.sym} 820 260 0 1 {name=l9 lab=gnd}
C {devices/lab_pin.sym} 640 120 0 0 {name=l10 lab=t0}
C {devices/lab_pin.sym} 700 120 0 1 {name=l11 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1070 30 0 0 {name=C2A model=cap_cmim w=3.2e-6 l=3.2e-6 m=4 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 120 0 0 {name=M2 l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {switch of weight 2, between the halves} 1010 335 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1070 240 2 1 {name=C2B model=cap_cmim w=3.2e-6 l=3.2e-6 m=4 spiceprefix=X}
T {weight 2, half on each emitter, in series} 1010 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1190 100 0 0 {name=RB1A w=0.5e-6 l=18e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1 value=""}
C {sg13g2_pr/rhigh.sym} 1190 210 0 0 {name=RB1B w=0.5e-6 l=18e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1 value=""}
T {50 kohm DC path for the switch nodes} 1010 350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1190 150 0 1 {name=l12 lab=gnd}
C {devices/lab_pin.sym} 1190 260 0 1 {name=l13 lab=gnd}
C {devices/lab_pin.sym} 1010 120 0 0 {name=l14 lab=t1}
C {devices/lab_pin.sym} 1070 120 0 1 {name=l15 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1440 30 0 0 {name=C3A model=cap_cmim w=3.2e-6 l=3.2e-6 m=8 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 120 0 0 {name=M3 l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {switch of weight 4, between the halves} 1380 335 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 240 2 1 {name=C3B model=cap_cmim w=3.2e-6 l=3.2e-6 m=8 spiceprefix=X}
T {weight 4, half on each emitter, in series} 1380 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1560 100 0 0 {name=RB2A w=0.5e-6 l=18e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1 value=""}
C {sg13g2_pr/rhigh.sym} 1560 210 0 0 {name=RB2B w=0.5e-6 l=18e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1 value=""}
T {50 kohm DC path for the switch nodes} 1380 350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1560 150 0 1 {name=l16 lab=gnd}
C {devices/lab_pin.sym} 1560 260 0 1 {name=l17 lab=gnd}
C {devices/lab_pin.sym} 1380 120 0 0 {name=l18 lab=t2}
C {devices/lab_pin.sym} 1440 120 0 1 {name=l19 lab=gnd}
C {devices/capa.sym} 0 -270 0 0 {name=C5 m=1 value=5f footprint=1206 device="ceramic capacitor"}
T {wire load estimate} -130 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -240 0 1 {name=l20 lab=gnd}
C {devices/capa.sym} 1600 -250 0 0 {name=C4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
T {wire load estimate} 1440 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 -220 0 1 {name=l21 lab=gnd}
C {devices/capa.sym} 0 50 0 0 {name=C6 m=1 value=3f footprint=1206 device="ceramic capacitor"}
T {wire load estimate} -130 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 80 0 1 {name=l22 lab=gnd}
C {devices/capa.sym} 280 350 0 0 {name=C7 m=1 value=3f footprint=1206 device="ceramic capacitor"}
T {wire load estimate} 250 405 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 380 0 1 {name=l23 lab=gnd}
N -620 -560 1720 -560 {lab=vcc}
N -620 580 1720 580 {lab=gnd}
N -600 180 -540 180 {lab=t0}
N -600 220 -540 220 {lab=t1}
N -600 260 -540 260 {lab=t2}
N -180 -560 -180 -450 {lab=vcc}
N -180 -390 -180 -190 {lab=outn}
N 180 -560 180 -450 {lab=vcc}
N 180 -390 180 -190 {lab=outp}
N -180 -340 1740 -340 {lab=outn}
N 180 -300 1740 -300 {lab=outp}
N -600 -160 -220 -160 {lab=inp}
N 220 -160 260 -160 {lab=inn}
N 260 -160 260 -80 {lab=inn}
N 260 -80 -600 -80 {lab=inn}
N -180 -160 -120 -160 {lab=gnd}
N 180 -160 120 -160 {lab=gnd}
N -180 -130 -180 430 {lab=ea}
N 180 -130 180 430 {lab=eb}
N -600 340 120 340 {lab=ib}
N 120 340 120 460 {lab=ib}
N 120 460 140 460 {lab=ib}
N 0 340 0 430 {lab=ib}
N -140 460 -40 460 {lab=ib}
N -100 340 -100 460 {lab=ib}
N 0 460 0 490 {lab=gnd}
N 0 490 0 580 {lab=gnd}
N -180 460 -180 490 {lab=gnd}
N -180 490 -180 580 {lab=gnd}
N 180 460 180 490 {lab=gnd}
N 180 490 180 580 {lab=gnd}
N -180 -20 1440 -20 {lab=ea}
N 180 300 1440 300 {lab=eb}
N 420 -20 420 110 {lab=ea}
N 420 170 420 300 {lab=eb}
N 700 -20 700 0 {lab=ea}
N 700 60 700 90 {}
N 700 150 700 210 {}
N 700 270 700 300 {lab=eb}
N 700 70 820 70 {}
N 700 180 820 180 {}
N 820 130 820 150 {lab=gnd}
N 820 240 820 260 {lab=gnd}
N 660 120 640 120 {lab=t0}
N 1070 -20 1070 0 {lab=ea}
N 1070 60 1070 90 {}
N 1070 150 1070 210 {}
N 1070 270 1070 300 {lab=eb}
N 1070 70 1190 70 {}
N 1070 180 1190 180 {}
N 1190 130 1190 150 {lab=gnd}
N 1190 240 1190 260 {lab=gnd}
N 1030 120 1010 120 {lab=t1}
N 1440 -20 1440 0 {lab=ea}
N 1440 60 1440 90 {}
N 1440 150 1440 210 {}
N 1440 270 1440 300 {lab=eb}
N 1440 70 1560 70 {}
N 1440 180 1560 180 {}
N 1560 130 1560 150 {lab=gnd}
N 1560 240 1560 260 {lab=gnd}
N 1400 120 1380 120 {lab=t2}
N 0 -340 0 -300 {lab=outn}
N 1600 -300 1600 -280 {lab=outp}
N 0 -20 0 20 {lab=ea}
N 280 300 280 320 {lab=eb}
