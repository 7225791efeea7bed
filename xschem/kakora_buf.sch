v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {OUTPUT PAIR} -560 -370 0 0 0.35 0.35 {}
T {BIAS} -560 380 0 0 0.35 0.35 {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -600 180 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 600 -160 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 600 -200 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -600 240 0 0 {name=p5 lab=ib}
C {devices/iopin.sym} -620 -400 0 1 {name=p6 lab=vcc}
C {devices/iopin.sym} -620 420 0 1 {name=p7 lab=gnd}
C {sg13g2_pr/npn13G2.sym} -200 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=6}
T {Nx=6 at 0.7 mA
per emitter} -420 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=6}
T {matches Q1} 250 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} -180 -280 0 0 {name=R2 w=5e-6 l=34.15e-6 model=rsil body=gnd spiceprefix=X b=0 m=1 value=""}
T {back-termination, 50 ohm at 0.9 mA/um,
0.2 V drop sets the output common mode} -520 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 180 -280 0 0 {name=R3 w=5e-6 l=34.15e-6 model=rsil body=gnd spiceprefix=X b=0 m=1 value=""}
T {matches R2} 330 -290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -120 0 0 1 {name=l1 lab=gnd}
C {devices/lab_pin.sym} 120 0 0 0 {name=l2 lab=gnd}
C {sg13g2_pr/rsil.sym} -180 90 0 0 {name=R1 w=6e-6 l=11e-6 model=rsil body=gnd spiceprefix=X b=0 m=1 value=""}
T {degeneration, 14 ohm: gain near 0.9,
limits gently on the largest eye} -440 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 180 90 0 0 {name=R4 w=6e-6 l=11e-6 model=rsil body=gnd spiceprefix=X b=0 m=1 value=""}
T {matches R1} 360 80 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 0 200 3 0 {name=l3 lab=tail}
C {devices/capa.sym} 0 -150 0 0 {name=C2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
T {wire load estimate} -130 -150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -120 0 1 {name=l4 lab=gnd}
C {devices/capa.sym} 400 -110 0 0 {name=C1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
T {wire load estimate} 470 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -80 0 1 {name=l5 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 290 0 1 {name=M1 l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {diode, high overdrive
keeps the sink narrow} -560 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 290 0 0 {name=M2 l=0.5u w=185u ng=74 m=1 model=sg13_hv_nmos spiceprefix=X}
T {common tail 8.0 mA, 400 mV pp full swing
for a 350 mV eye; its capacitance
sees only common mode} 30 345 0 0 0.2 0.2 {}
N -620 -400 580 -400 {lab=vcc}
N -620 420 580 420 {lab=gnd}
N -180 -400 -180 -310 {lab=vcc}
N -180 -250 -180 -30 {lab=outn}
N 180 -400 180 -310 {lab=vcc}
N 180 -250 180 -30 {lab=outp}
N -180 -200 600 -200 {lab=outn}
N 180 -160 600 -160 {lab=outp}
N -600 0 -220 0 {lab=inp}
N -180 0 -120 0 {lab=gnd}
N 180 0 120 0 {lab=gnd}
N -180 30 -180 60 {}
N 180 30 180 60 {}
N -180 120 -180 150 {lab=tail}
N -180 150 180 150 {lab=tail}
N 180 150 180 120 {lab=tail}
N 220 0 340 0 {lab=inn}
N 340 0 340 180 {lab=inn}
N 340 180 -600 180 {lab=inn}
N 0 -200 0 -180 {lab=outn}
N 400 -160 400 -140 {lab=outp}
N -600 240 -360 240 {lab=ib}
N -360 240 -360 290 {lab=ib}
N -420 240 -420 260 {lab=ib}
N -380 290 -40 290 {lab=ib}
N 0 150 0 260 {lab=tail}
N -420 290 -420 320 {lab=gnd}
N -420 320 -420 420 {lab=gnd}
N 0 290 0 320 {lab=gnd}
N 0 320 0 420 {lab=gnd}
