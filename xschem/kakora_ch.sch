v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {TRANSCONDUCTANCE STAGE} -520 -450 0 0 0.35 0.35 {}
T {TRANSIMPEDANCE STAGE} 560 -450 0 0 0.35 0.35 {}
T {BIAS} -700 490 0 0 0.35 0.35 {}
C {devices/ipin.sym} -700 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -700 260 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 1060 -240 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 1060 -200 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -700 300 0 0 {name=p5 lab=ib}
C {devices/iopin.sym} -720 -480 0 1 {name=p6 lab=vcc}
C {devices/iopin.sym} -720 560 0 1 {name=p7 lab=gnd}
N -720 -480 1040 -480 {lab=vcc}
N -720 560 1040 560 {lab=gnd}
C {sg13g2_pr/npn13G2.sym} -460 0 0 0 {name=Q1a model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -440 0 0 1 {name=l1 lab=gnd}
T {Q1a, Q1b: Nx=2 at 0.5 mA per emitter,
in halves for the common-centroid quad} -600 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -340 0 0 0 {name=Q1b model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -320 0 0 1 {name=l2 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 80 0 0 1 {name=Q2a model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 60 0 0 0 {name=l3 lab=gnd}
T {Q2a, Q2b: match Q1a, Q1b} -100 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -40 0 0 1 {name=Q2b model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -60 0 0 0 {name=l4 lab=gnd}
C {sg13g2_pr/rsil.sym} -200 170 0 0 {name=R1 w=6e-6 l=7.335e-6 model=rsil body=gnd spiceprefix=X b=0 m=1 value=""}
T {small degeneration,
CH gain about 10 dB} -250 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 460 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 480 0 0 1 {name=l5 lab=gnd}
T {Nx=2 at 0.5 mA
per emitter} 500 30 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 780 0 0 1 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 760 0 0 0 {name=l6 lab=gnd}
T {matches Q3} 680 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 360 -120 0 0 {name=R2 w=2e-6 l=58.7e-6 model=rsil body=gnd spiceprefix=X b=0 m=1 value=""}
T {shunt feedback, 210 ohm: sets the
transimpedance, and its 0.2 V drop keeps
Q1 reverse biased at ff_hot} 310 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 880 -120 0 0 {name=R3 w=2e-6 l=58.7e-6 model=rsil body=gnd spiceprefix=X b=0 m=1 value=""}
T {matches R2} 840 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 480 -360 0 0 {name=R4 w=3e-6 l=127.3e-6 model=rsil body=gnd spiceprefix=X b=0 m=1 value=""}
T {2.1 mA at 0.7 mA/um,
0.65 V drop sets
the PA base level} 340 -375 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 760 -360 0 0 {name=R5 w=3e-6 l=127.3e-6 model=rsil body=gnd spiceprefix=X b=0 m=1 value=""}
T {matches R4} 660 -375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -620 360 0 0 {name=M1 l=0.5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {diode, 100 uA at
about 0.3 V overdrive} -680 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 360 0 0 {name=M2 l=0.5u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
T {split tail 1 mA} -360 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 360 0 1 {name=M3 l=0.5u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
T {split tail 1 mA} -140 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 360 0 0 {name=M4 l=0.5u w=100u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
T {tail 2 mA, what 35 GHz at ss_hot needs} 640 420 0 0 0.2 0.2 {}
N -700 0 -480 0 {lab=inp}
N -360 0 -400 0 {lab=inp}
N -400 0 -400 120 {lab=inp}
N -400 120 -520 120 {lab=inp}
N -520 120 -520 0 {lab=inp}
N -440 -30 -440 -60 {lab=xn}
N -320 -30 -320 -60 {lab=xn}
N -440 -60 -320 -60 {lab=xn}
N -380 -60 -380 -300 {lab=xn}
N -380 -300 300 -300 {lab=xn}
N 300 -300 300 -40 {lab=xn}
N 300 -40 360 -40 {lab=xn}
C {devices/lab_wire.sym} -180 -300 0 0 {name=l11 lab=xn}
N -440 30 -440 60 {lab=ea}
N -320 30 -320 60 {lab=ea}
N -440 60 -320 60 {lab=ea}
N -380 60 -380 330 {lab=ea}
N -380 140 -200 140 {lab=ea}
C {devices/lab_wire.sym} -380 240 3 0 {name=l12 lab=ea}
N -700 260 100 260 {lab=inn}
N 100 260 100 0 {lab=inn}
N -20 0 20 0 {lab=inn}
N 20 0 20 120 {lab=inn}
N 20 120 100 120 {lab=inn}
N -60 -30 -60 -60 {lab=xp}
N 60 -30 60 -60 {lab=xp}
N -60 -60 60 -60 {lab=xp}
N 0 -60 0 -160 {lab=xp}
N 0 -160 240 -160 {lab=xp}
N 240 -160 240 220 {lab=xp}
N 240 220 980 220 {lab=xp}
N 980 220 980 -40 {lab=xp}
N 980 -40 880 -40 {lab=xp}
C {devices/lab_wire.sym} 160 -160 0 0 {name=l13 lab=xp}
N -60 30 -60 60 {lab=eb}
N 60 30 60 60 {lab=eb}
N -60 60 60 60 {lab=eb}
N 0 60 0 330 {lab=eb}
N -200 200 0 200 {lab=eb}
C {devices/lab_wire.sym} 0 300 3 0 {name=l14 lab=eb}
N 360 -90 360 0 {lab=xn}
N 360 0 440 0 {lab=xn}
N 360 -150 360 -180 {lab=outp}
N 360 -180 480 -180 {lab=outp}
N 480 -480 480 -390 {lab=vcc}
N 480 -330 480 -30 {lab=outp}
N 480 -240 1060 -240 {lab=outp}
N 880 -90 880 0 {lab=xp}
N 880 0 800 0 {lab=xp}
N 880 -150 880 -180 {lab=outn}
N 880 -180 760 -180 {lab=outn}
N 760 -480 760 -390 {lab=vcc}
N 760 -330 760 -30 {lab=outn}
N 760 -200 1060 -200 {lab=outn}
N 480 30 480 100 {lab=tail}
N 760 30 760 100 {lab=tail}
N 480 100 760 100 {lab=tail}
N 620 100 620 330 {lab=tail}
C {devices/lab_wire.sym} 620 180 3 0 {name=l15 lab=tail}
N -600 330 -600 300 {lab=ib}
N -700 300 -660 300 {lab=ib}
N -660 300 -600 300 {lab=ib}
N -660 300 -660 460 {lab=ib}
N -660 360 -640 360 {lab=ib}
N -660 460 580 460 {lab=ib}
N -420 360 -420 460 {lab=ib}
N 40 360 40 460 {lab=ib}
N 580 360 580 460 {lab=ib}
N -600 390 -600 560 {lab=gnd}
N -380 390 -380 560 {lab=gnd}
N 0 390 0 560 {lab=gnd}
N 620 390 620 560 {lab=gnd}
N -600 360 -600 390 {lab=gnd}
N -380 360 -380 390 {lab=gnd}
N 0 360 0 390 {lab=gnd}
N 620 360 620 390 {lab=gnd}
