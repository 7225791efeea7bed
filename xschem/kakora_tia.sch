v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {INPUT PAIR} -120 -470 0 0 0.35 0.35 {}
T {FOLLOWERS AND FEEDBACK} -560 -470 0 0 0.35 0.35 {}
T {BIAS} -800 540 0 0 0.35 0.35 {}
T {POWER-DOWN AND PRECHARGE} 420 -470 0 0 0.35 0.35 {}
C {devices/ipin.sym} -800 250 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 800 250 0 1 {name=p2 lab=inn}
C {devices/opin.sym} 800 -40 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -800 -40 0 1 {name=p4 lab=outn}
C {devices/ipin.sym} -800 320 0 0 {name=p5 lab=ib}
C {devices/ipin.sym} -800 -420 0 0 {name=p6 lab=pdb}
C {devices/ipin.sym} 800 -420 0 1 {name=p7 lab=pre}
C {devices/iopin.sym} -820 -520 0 1 {name=p8 lab=vcc}
C {devices/iopin.sym} -820 620 0 1 {name=p9 lab=gnd}
N -820 -520 780 -520 {lab=vcc}
N -820 620 780 620 {lab=gnd}
C {sg13g2_pr/npn13G2.sym} -220 0 0 0 {name=Q1a model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -200 0 0 1 {name=l1 lab=gnd}
T {Q1a, Q1b: halves of Q1 for the common-centroid
quad, Nx=1 each at 0.375 mA per emitter} -330 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -100 0 0 0 {name=Q1b model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -80 0 0 1 {name=l2 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 220 0 0 1 {name=Q2a model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 200 0 0 0 {name=l3 lab=gnd}
T {Q2a, Q2b: match Q1a, Q1b} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 0 0 1 {name=Q2b model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 80 0 0 0 {name=l4 lab=gnd}
C {sg13g2_pr/rsil.sym} -140 -300 0 0 {name=R1 w=1e-6 l=54e-6 model=rsil body=gnd spiceprefix=X b=0 m=1 value=""}
T {400 ohm: open-loop gain 3, full drop
0.6 V at tt; 1 um wide for 4 fF} -420 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 140 -300 0 0 {name=R2 w=1e-6 l=54e-6 model=rsil body=gnd spiceprefix=X b=0 m=1 value=""}
T {matches R1} 160 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -560 -150 0 1 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} -580 -150 0 0 {name=l5 lab=gnd}
T {Nx=2 at 0.5 mA per emitter} -540 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 560 -150 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 580 -150 0 1 {name=l6 lab=gnd}
T {matches Q3} 460 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -540 220 0 0 {name=R3a w=1e-6 l=8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=""}
C {sg13g2_pr/rppd.sym} -400 220 0 0 {name=R3b w=1e-6 l=8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=""}
T {RF 1.06 kohm in two parallel halves,
interleaved with R4a, R4b; input pole
near 18 GHz at ss_cold with A = 3} -560 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 540 220 0 1 {name=R4a w=1e-6 l=8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=""}
C {sg13g2_pr/rppd.sym} 400 220 0 1 {name=R4b w=1e-6 l=8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=""}
T {matches R3a, R3b} 400 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 400 0 0 {name=C1 model=cap_cmim w=25.6e-6 l=25.6e-6 m=6 spiceprefix=X}
T {CB 5.9 pF: shelf pole 39 to 58 MHz,
under 1 dB of droop over 31 bits} 300 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -720 380 0 0 {name=M1 l=0.5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {diode, 100 uA at
about 0.3 V overdrive} -800 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 380 0 0 {name=M2 l=0.5u w=75u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
T {tail 1.5 mA, 0.39 V
across it at ss_cold} 20 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 380 0 0 {name=M3 l=0.5u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
T {follower 1 mA,
drives RF and the CH} -540 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 380 0 0 {name=M4 l=0.5u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
T {follower 1 mA,
drives RF and the CH} 600 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -300 0 0 {name=M5 l=0.4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -720 -300 0 0 {name=l12 lab=pdb}
T {returns the photocurrent
to vcc in power-down} -800 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -300 0 1 {name=M6 l=0.4u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l14 lab=pdb}
C {devices/lab_pin.sym} 680 -270 3 0 {name=l40 lab=inn}
T {holds CB at vcc in
power-down; twice M5,
so inn rises with c2
at power-down entry} 730 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 60 0 0 {name=M7 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 60 0 1 {name=l15 lab=gnd}
C {devices/lab_pin.sym} 420 60 0 0 {name=l16 lab=pre}
T {shorts R4 to precharge
CB while pre is high} 470 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -780 -420 0 1 {name=l17 lab=pdb}
C {devices/lab_pin.sym} 780 -420 0 0 {name=l18 lab=pre}
N -800 -420 -780 -420 {lab=pdb}
N 800 -420 780 -420 {lab=pre}
N -260 0 -240 0 {lab=inp}
N -120 0 -160 0 {lab=inp}
N -160 0 -160 130 {lab=inp}
N -160 130 -260 130 {lab=inp}
N -260 0 -260 270 {lab=inp}
N -800 250 -260 250 {lab=inp}
N -200 -30 -200 -60 {lab=c1}
N -80 -30 -80 -60 {lab=c1}
N -200 -60 -80 -60 {lab=c1}
N -140 -60 -140 -270 {lab=c1}
N -140 -150 -540 -150 {lab=c1}
C {devices/lab_wire.sym} -340 -150 0 0 {name=l19 lab=c1}
N -140 -520 -140 -330 {lab=vcc}
N -200 30 -200 60 {lab=tail}
N -80 30 -80 60 {lab=tail}
N -200 60 -80 60 {lab=tail}
N -140 60 -140 100 {lab=tail}
N 200 30 200 60 {lab=tail}
N 80 30 80 60 {lab=tail}
N 80 60 200 60 {lab=tail}
N 140 60 140 100 {lab=tail}
N -140 100 140 100 {lab=tail}
N 0 100 0 350 {lab=tail}
C {devices/lab_wire.sym} 0 240 3 0 {name=l20 lab=tail}
N 260 0 240 0 {lab=inn}
N 120 0 160 0 {lab=inn}
N 160 0 160 130 {lab=inn}
N 160 130 260 130 {lab=inn}
N 260 0 260 370 {lab=inn}
N 260 250 800 250 {lab=inn}
N 260 10 460 10 {lab=inn}
N 460 10 460 30 {lab=inn}
N 200 -30 200 -60 {lab=c2}
N 80 -30 80 -60 {lab=c2}
N 80 -60 200 -60 {lab=c2}
N 140 -60 140 -270 {lab=c2}
N 140 -150 540 -150 {lab=c2}
C {devices/lab_wire.sym} 340 -150 0 0 {name=l21 lab=c2}
N 140 -520 140 -330 {lab=vcc}
N -580 -180 -580 -520 {lab=vcc}
N 580 -180 580 -520 {lab=vcc}
N -580 -120 -580 350 {lab=outn}
N -580 -40 -800 -40 {lab=outn}
N 580 -120 580 350 {lab=outp}
N 580 -40 800 -40 {lab=outp}
N -540 190 -540 170 {lab=outn}
N -400 190 -400 170 {lab=outn}
N -580 170 -400 170 {lab=outn}
N -540 250 -540 270 {lab=inp}
N -400 250 -400 270 {lab=inp}
N -540 270 -260 270 {lab=inp}
N 540 190 540 170 {lab=outp}
N 400 190 400 170 {lab=outp}
N 400 170 580 170 {lab=outp}
N 540 250 540 270 {lab=inn}
N 400 250 400 270 {lab=inn}
N 260 270 540 270 {lab=inn}
N 460 90 460 110 {lab=outp}
N 460 110 580 110 {lab=outp}
N -680 -330 -680 -520 {lab=vcc}
N -680 -270 -680 -80 {lab=outn}
N -680 -80 -580 -80 {lab=outn}
N 680 -330 680 -520 {lab=vcc}
N 260 430 260 620 {lab=gnd}
N -700 350 -700 320 {lab=ib}
N -800 320 -760 320 {lab=ib}
N -760 320 -700 320 {lab=ib}
N -760 320 -760 470 {lab=ib}
N -760 380 -740 380 {lab=ib}
N -760 470 540 470 {lab=ib}
N -620 380 -620 470 {lab=ib}
N -40 380 -40 470 {lab=ib}
N 540 380 540 470 {lab=ib}
N -700 410 -700 620 {lab=gnd}
N -580 410 -580 620 {lab=gnd}
N 0 410 0 620 {lab=gnd}
N 580 410 580 620 {lab=gnd}
N -700 380 -700 410 {lab=gnd}
N 0 380 0 410 {lab=gnd}
N -580 380 -580 410 {lab=gnd}
N 580 380 580 410 {lab=gnd}
N -680 -300 -680 -330 {lab=vcc}
N 680 -300 680 -330 {lab=vcc}
