v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {INPUT PAIR} -120 -270 0 0 0.35 0.35 {}
T {INPUT CLAMP, ACTIVE IN POWER-DOWN} -1480 420 0 0 0.35 0.35 {}
T {LOCAL SUPPLY} -300 -700 0 0 0.35 0.35 {}
T {REPLICA OF THE OUTPUT
COMMON MODE} 620 300 0 0 0.35 0.35 {}
T {BIAS} -1080 680 0 0 0.35 0.35 {}
T {PRECHARGE} 300 -10 0 0 0.35 0.35 {}
C {devices/ipin.sym} -1520 250 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 1500 250 0 1 {name=p2 lab=inn}
C {devices/opin.sym} 1500 -40 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -1520 -40 0 1 {name=p4 lab=outn}
C {devices/ipin.sym} -1520 650 0 0 {name=p5 lab=ib}
C {devices/ipin.sym} -1520 -680 0 0 {name=p6 lab=pdb}
C {devices/lab_pin.sym} -1480 -680 0 1 {name=l1 lab=pdb}
N -1520 -680 -1480 -680 {}
C {devices/ipin.sym} 1500 -680 0 1 {name=p7 lab=pre}
C {devices/lab_pin.sym} 1460 -680 0 0 {name=l2 lab=pre}
N 1500 -680 1460 -680 {}
C {devices/iopin.sym} -1520 -720 0 1 {name=p8 lab=vcc}
C {devices/iopin.sym} -1520 800 0 1 {name=p9 lab=gnd}
N -1520 -720 1500 -720 {}
N -1520 800 1500 800 {}
C {sg13g2_pr/rsil.sym} -40 -670 0 0 {name=R5 w=5e-6 l=20e-6 model=rsil body=gnd spiceprefix=X b=0 m=1 value=""}
N -40 -720 -40 -700 {}
N -40 -640 -40 -620 {}
N -300 -620 1200 -620 {}
C {devices/lab_wire.sym} 600 -620 0 0 {name=l3 lab=vccf}
T {30 ohm: with C2 a pole near 1.8 GHz,
45 mV drop at tt} 0 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 -560 0 0 {name=C2 model=cap_cmim w=25.6e-6 l=25.6e-6 m=3 spiceprefix=X}
N -300 -620 -300 -590 {}
C {devices/lab_pin.sym} -300 -530 0 0 {name=l4 lab=gnd}
T {3 pF, three units} -470 -575 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -220 -150 0 0 {name=Q1a model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -100 -150 0 0 {name=Q1b model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 220 -150 0 1 {name=Q2a model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 100 -150 0 1 {name=Q2b model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -200 -150 0 1 {name=l5 lab=gnd}
C {devices/lab_pin.sym} -80 -150 0 1 {name=l6 lab=gnd}
C {devices/lab_pin.sym} 200 -150 0 0 {name=l7 lab=gnd}
C {devices/lab_pin.sym} 80 -150 0 0 {name=l8 lab=gnd}
T {Q1a, Q1b: halves of Q1 for the common-centroid
quad, Nx=1 each at 0.375 mA per emitter} -330 -250 0 0 0.2 0.2 {}
T {Q2a, Q2b: match Q1a, Q1b} 60 -250 0 0 0.2 0.2 {}
N -200 -180 -200 -210 {}
N -200 -210 -80 -210 {}
N -80 -210 -80 -180 {}
N 200 -180 200 -210 {}
N 200 -210 80 -210 {}
N 80 -210 80 -180 {}
N -200 -120 -200 -90 {}
N -200 -90 -80 -90 {}
N -80 -90 -80 -120 {}
N 200 -120 200 -90 {}
N 200 -90 80 -90 {}
N 80 -90 80 -120 {}
N -140 -90 -140 -50 {}
N -140 -50 140 -50 {}
N 140 -50 140 -90 {}
N 0 -50 0 530 {}
C {devices/lab_wire.sym} 0 300 0 0 {name=l9 lab=tail}
N -260 -150 -240 -150 {}
N -120 -150 -160 -150 {}
N -160 -150 -160 -20 {}
N -160 -20 -260 -20 {}
N -260 -150 -260 270 {}
N 260 -150 240 -150 {}
N 120 -150 160 -150 {}
N 160 -150 160 -20 {}
N 160 -20 260 -20 {}
N 260 -150 260 270 {}
N -1520 250 -260 250 {}
N 260 250 1500 250 {}
C {sg13g2_pr/rsil.sym} -140 -480 0 0 {name=R1 w=1e-6 l=54e-6 model=rsil body=gnd spiceprefix=X b=0 m=1 value=""}
C {sg13g2_pr/rsil.sym} 140 -480 0 0 {name=R2 w=1e-6 l=54e-6 model=rsil body=gnd spiceprefix=X b=0 m=1 value=""}
N -140 -620 -140 -510 {}
N 140 -620 140 -510 {}
N -140 -450 -140 -210 {}
N 140 -450 140 -210 {}
T {400 ohm: open-loop gain 3, full drop
0.6 V at tt; 1 um wide for 4 fF} -420 -500 0 0 0.2 0.2 {}
T {matches R1} 170 -425 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -560 -330 0 1 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 560 -330 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} -580 -330 0 0 {name=l10 lab=gnd}
C {devices/lab_pin.sym} 580 -330 0 1 {name=l11 lab=gnd}
N -580 -360 -580 -720 {}
N 580 -360 580 -720 {}
N -540 -330 -140 -330 {}
N 540 -330 140 -330 {}
C {devices/lab_wire.sym} -340 -330 0 0 {name=l12 lab=c1}
C {devices/lab_wire.sym} 340 -330 0 0 {name=l13 lab=c2}
N -580 -300 -580 530 {}
N 580 -300 580 530 {}
N -580 -40 -1520 -40 {}
N 580 -40 1500 -40 {}
T {Nx=2 at 0.5 mA per emitter} -540 -400 0 0 0.2 0.2 {}
T {matches Q3} 460 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -540 220 0 0 {name=R3a w=1e-6 l=8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=""}
N -540 190 -540 170 {}
N -540 250 -540 270 {}
C {sg13g2_pr/rppd.sym} -400 220 0 0 {name=R3b w=1e-6 l=8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=""}
N -400 190 -400 170 {}
N -400 250 -400 270 {}
N -580 170 -400 170 {}
N -540 270 -260 270 {}
C {sg13g2_pr/rppd.sym} 540 220 0 0 {name=R4a w=1e-6 l=8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=""}
N 540 190 540 170 {}
N 540 250 540 270 {}
C {sg13g2_pr/rppd.sym} 400 220 0 0 {name=R4b w=1e-6 l=8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=""}
N 400 190 400 170 {}
N 400 250 400 270 {}
N 400 170 580 170 {}
N 260 270 540 270 {}
T {RF 1.06 kohm in two parallel halves,
interleaved with R4a, R4b} -560 290 0 0 0.2 0.2 {}
T {matches R3a, R3b} 400 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 60 0 0 {name=M7 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 260 10 460 10 {}
N 460 10 460 30 {}
N 460 90 460 110 {}
N 460 110 580 110 {}
C {devices/lab_pin.sym} 420 60 0 0 {name=l14 lab=pre}
N 460 60 520 60 {}
C {devices/lab_pin.sym} 520 60 0 1 {name=l15 lab=gnd}
T {shorts R4 to precharge
CB while pre is high} 470 100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -480 400 0 0 {name=R6 w=1e-6 l=2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=""}
C {sg13g2_pr/rppd.sym} 480 400 0 0 {name=R7 w=1e-6 l=2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=""}
N -580 340 -480 340 {}
N -480 340 -480 370 {}
N 580 340 480 340 {}
N 480 340 480 370 {}
N -480 430 -480 460 {}
N -480 460 480 460 {}
N 480 460 480 430 {}
C {devices/lab_wire.sym} 200 460 0 0 {name=l16 lab=m}
T {R6 530 ohm: the outputs'
common mode, low enough
for little noise and no
inductive emitter at cm} -900 370 0 0 0.2 0.2 {}
T {matches R6} 380 480 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 880 460 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 900 460 0 1 {name=l17 lab=gnd}
N 480 460 860 460 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 560 0 0 {name=M8 l=0.5u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
N 900 490 900 530 {}
C {devices/lab_wire.sym} 900 500 0 0 {name=l18 lab=cm}
C {sg13g2_pr/cap_cmim.sym} 1340 420 0 0 {name=C1 model=cap_cmim w=25.6e-6 l=25.6e-6 m=6 spiceprefix=X}
N 1340 250 1340 390 {}
N 1340 450 1340 510 {}
N 1340 510 1100 510 {}
N 1100 510 900 510 {}
T {CB 5.9 pF, returned to the
replica, so both inputs
follow the outputs' ripple} 1360 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=R8 w=2e-6 l=4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=""}
N 1200 -620 1200 270 {}
N 1200 330 1200 380 {}
N 1200 380 900 380 {}
N 900 380 900 430 {}
C {devices/lab_wire.sym} 1060 380 0 0 {name=l19 lab=q5c}
C {sg13g2_pr/cap_cmim.sym} 1100 300 2 0 {name=C3 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
N 1100 330 1100 380 {}
N 1100 270 1100 200 {}
N 1100 200 1200 200 {}
T {Q5 Nx=2 at 1 mA follows
the common mode onto CB} 660 395 0 0 0.2 0.2 {}
T {530 ohm: Q5 keeps
1.5 V VCE, 0.6 V VCB} 1220 180 0 0 0.2 0.2 {}
T {C3 150 fF holds Q5's
collector to vccf at
high frequency} 880 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -720 560 0 0 {name=M1 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 560 0 0 {name=M3 l=0.5u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 560 0 0 {name=M2 l=1u w=150u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 560 0 0 {name=M4 l=0.5u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
N -700 530 -700 500 {}
N -700 500 -760 500 {}
N -760 500 -760 650 {}
N -760 560 -740 560 {}
N -700 560 -700 590 {}
N -700 590 -700 800 {}
N -580 560 -580 590 {}
N -580 590 -580 800 {}
N 0 560 0 590 {}
N 0 590 0 800 {}
N 580 560 580 590 {}
N 580 590 580 800 {}
N 900 560 900 590 {}
N 900 590 900 800 {}
N -620 560 -620 650 {}
N -40 560 -40 650 {}
N 540 560 540 650 {}
N 860 560 860 650 {}
N -1520 650 860 650 {}
T {M1 diode, 200 uA from the bias;
l = 1 um like the tail} -1080 730 0 0 0.2 0.2 {}
T {tail 1.5 mA; l = 1 um, so that it carries 9% less than
its share at the 0.33 V it keeps at ss_cold, not 13%;
longer, its drain capacitance peaks the TIA} 20 680 0 0 0.2 0.2 {}
T {follower 1 mA; short,
its current sets no gain} -540 680 0 0 0.2 0.2 {}
T {follower 1 mA} 600 680 0 0 0.2 0.2 {}
T {replica 1 mA} 920 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1440 -560 0 0 {name=M9 l=1.8u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -1420 -590 -1420 -720 {}
N -1420 -560 -1420 -590 {}
N -1460 -560 -1480 -560 {}
N -1480 -560 -1480 -500 {}
N -1480 -500 -1420 -500 {}
N -1420 -530 -1420 -500 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1440 -420 0 0 {name=M10 l=60u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -1420 -500 -1420 -450 {}
N -1460 -420 -1480 -420 {}
N -1480 -420 -1480 -470 {}
N -1480 -470 -1420 -470 {}
N -1420 -420 -1420 -390 {}
C {devices/lab_pin.sym} -1420 -390 0 0 {name=l20 lab=gnd}
N -1420 -500 -1000 -500 {}
C {devices/lab_wire.sym} -1360 -500 0 0 {name=l21 lab=r}
T {M9: VSG about 0.25 V above
M11's, so outn settles about
0.25 V below vcc; M10: 0.13
to 0.34 uA, standing; M18
copies it onto cm} -1500 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1260 20 0 0 {name=M11 l=0.45u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N -1240 -40 -1240 -10 {}
N -1300 -500 -1300 20 {}
N -1300 20 -1280 20 {}
C {devices/lab_pin.sym} -1180 20 0 1 {name=l22 lab=vcc}
N -1240 20 -1180 20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1260 140 0 0 {name=M12 l=30u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -1300 20 -1300 140 {}
N -1300 140 -1280 140 {}
N -1240 50 -1240 110 {}
N -1240 140 -1240 170 {}
C {devices/lab_pin.sym} -1240 170 0 0 {name=l23 lab=gnd}
N -1240 80 -680 80 {}
C {devices/lab_wire.sym} -1000 80 0 0 {name=l24 lab=d}
C {sg13g2_pr/sg13_hv_nmos.sym} -1120 140 0 0 {name=M13 l=0.45u w=24u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
N -1100 -40 -1100 110 {}
N -1160 80 -1160 140 {}
N -1160 140 -1140 140 {}
N -1100 140 -1100 170 {}
C {devices/lab_pin.sym} -1100 170 0 0 {name=l25 lab=gnd}
T {M11 senses outn, 24 um, bulk on vcc; M12 loads it
with twice the reference current; M13 sinks
up to 0.1 mA from outn in power-down} -1280 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -960 -620 0 0 {name=M15 l=1.8u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -940 -650 -940 -720 {}
N -940 -620 -940 -650 {}
N -980 -620 -1000 -620 {}
N -1000 -620 -1000 -500 {}
N -940 -590 -940 -410 {}
C {devices/lab_wire.sym} -940 -520 0 0 {name=l26 lab=dq}
C {sg13g2_pr/sg13_hv_nmos.sym} -960 -380 0 0 {name=M16 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -980 -380 0 0 {name=l27 lab=pdb}
N -940 -380 -880 -380 {}
C {devices/lab_pin.sym} -880 -380 0 1 {name=l28 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} -960 -260 0 0 {name=M17 l=1.8u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -940 -350 -940 -290 {}
C {devices/lab_wire.sym} -940 -330 0 0 {name=l29 lab=dqm}
N -980 -260 -1000 -260 {}
N -1000 -260 -1000 -320 {}
N -1000 -320 -940 -320 {}
N -940 -260 -940 -230 {}
C {devices/lab_pin.sym} -940 -230 0 0 {name=l30 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 -430 0 0 {name=M14 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -940 -460 -680 -460 {}
C {devices/lab_pin.sym} -720 -430 0 0 {name=l31 lab=pdb}
N -680 -430 -640 -430 {}
C {devices/lab_pin.sym} -640 -430 0 1 {name=l32 lab=gnd}
N -680 -400 -680 80 {}
T {M15: 10 x reference,
only while pdb is high
(M16); M17 sets the
hold level near 0.8 V;
M14 holds M13's gate
there, so M13 catches
the photocurrent within
a few ns of power-down
entry} -900 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 560 0 0 {name=M18 l=60u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 560 0 0 {name=l33 lab=r}
N 1100 510 1100 530 {}
N 1100 560 1100 590 {}
N 1100 590 1100 800 {}
T {M18 copies M10 onto cm, so that
in power-down Q5 keeps CB charged
near its working voltage} 1120 600 0 0 0.2 0.2 {}
