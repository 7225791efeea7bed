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
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=pdb}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=pre}
C {devices/iopin.sym} -400 -260 0 0 {name=p8 lab=vcc}
C {devices/iopin.sym} -400 -240 0 0 {name=p9 lab=gnd}
T {INPUT PAIR} -40 -120 0 0 0.35 0.35 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=c1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=gnd}
T {Nx=1 at 0.5 mA, least input capacitance} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 lab=c2}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 340 30 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=gnd}
T {matches Q1} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 640 0 0 0 {name=R1 w=3e-6 l=106.25e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l9 lab=vcc}
C {devices/lab_pin.sym} 640 30 0 0 {name=l10 lab=c1}
T {full drop 0.24 V at tt, 0.19 V at ss_cold} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 960 0 0 0 {name=R2 w=3e-6 l=106.25e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l11 lab=vcc}
C {devices/lab_pin.sym} 960 30 0 0 {name=l12 lab=c2}
T {matches R1} 1000 40 0 0 0.2 0.2 {}
T {FOLLOWERS AND FEEDBACK} -40 300 0 0 0.35 0.35 {}
C {sg13g2_pr/npn13G2.sym} 0 420 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 20 390 0 1 {name=l13 lab=vcc}
C {devices/lab_pin.sym} -20 420 0 0 {name=l14 lab=c1}
C {devices/lab_pin.sym} 20 450 0 1 {name=l15 lab=outn}
C {devices/lab_pin.sym} 20 420 0 1 {name=l16 lab=gnd}
T {Nx=2 at 1 mA per emitter} 40 460 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 420 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 340 390 0 1 {name=l17 lab=vcc}
C {devices/lab_pin.sym} 300 420 0 0 {name=l18 lab=c2}
C {devices/lab_pin.sym} 340 450 0 1 {name=l19 lab=outp}
C {devices/lab_pin.sym} 340 420 0 1 {name=l20 lab=gnd}
T {matches Q3} 360 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 420 0 0 {name=R3 w=2e-6 l=6.68e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 390 0 0 {name=l21 lab=outn}
C {devices/lab_pin.sym} 640 450 0 0 {name=l22 lab=inp}
T {RF 900 ohm, sets the input pole near 16 GHz} 680 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 420 0 0 {name=R4 w=2e-6 l=6.68e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 390 0 0 {name=l23 lab=outp}
C {devices/lab_pin.sym} 960 450 0 0 {name=l24 lab=inn}
T {matches R3} 1000 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 420 0 0 {name=C1 model=cap_cmim w=29e-6 l=29e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 1280 390 0 0 {name=l25 lab=inn}
C {devices/lab_pin.sym} 1280 450 0 0 {name=l26 lab=gnd}
T {CB 5 pF, AC ground of inn} 1320 460 0 0 0.2 0.2 {}
T {BIAS} -40 720 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 840 0 0 {name=M1 l=0.5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 1 {name=l27 lab=ib}
C {devices/lab_pin.sym} -20 840 0 0 {name=l28 lab=ib}
C {devices/lab_pin.sym} 20 870 0 1 {name=l29 lab=gnd}
C {devices/lab_pin.sym} 20 840 0 1 {name=l30 lab=gnd}
T {diode, 100 uA at about 0.3 V overdrive} 40 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 840 0 0 {name=M2 l=0.5u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 810 0 1 {name=l31 lab=tail}
C {devices/lab_pin.sym} 300 840 0 0 {name=l32 lab=ib}
C {devices/lab_pin.sym} 340 870 0 1 {name=l33 lab=gnd}
C {devices/lab_pin.sym} 340 840 0 1 {name=l34 lab=gnd}
T {tail 1 mA, 0.5 V across it at ss_cold} 360 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 840 0 0 {name=M3 l=0.5u w=100u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 810 0 1 {name=l35 lab=outn}
C {devices/lab_pin.sym} 620 840 0 0 {name=l36 lab=ib}
C {devices/lab_pin.sym} 660 870 0 1 {name=l37 lab=gnd}
C {devices/lab_pin.sym} 660 840 0 1 {name=l38 lab=gnd}
T {follower 2 mA, drives RF and the CH} 680 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 840 0 0 {name=M4 l=0.5u w=100u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 810 0 1 {name=l39 lab=outp}
C {devices/lab_pin.sym} 940 840 0 0 {name=l40 lab=ib}
C {devices/lab_pin.sym} 980 870 0 1 {name=l41 lab=gnd}
C {devices/lab_pin.sym} 980 840 0 1 {name=l42 lab=gnd}
T {follower 2 mA, drives RF and the CH} 1000 880 0 0 0.2 0.2 {}
T {POWER-DOWN AND PRECHARGE} -40 1140 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1260 0 0 {name=M5 l=0.4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l43 lab=vcc}
C {devices/lab_pin.sym} -20 1260 0 0 {name=l44 lab=pdb}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l45 lab=outn}
C {devices/lab_pin.sym} 20 1260 0 1 {name=l46 lab=vcc}
T {returns the photocurrent to vcc in power-down} 40 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1260 0 0 {name=M6 l=0.4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 1230 0 1 {name=l47 lab=vcc}
C {devices/lab_pin.sym} 300 1260 0 0 {name=l48 lab=pdb}
C {devices/lab_pin.sym} 340 1290 0 1 {name=l49 lab=outp}
C {devices/lab_pin.sym} 340 1260 0 1 {name=l50 lab=vcc}
T {holds CB at vcc in power-down} 360 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1260 0 0 {name=M7 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1230 0 1 {name=l51 lab=inn}
C {devices/lab_pin.sym} 620 1260 0 0 {name=l52 lab=pre}
C {devices/lab_pin.sym} 660 1290 0 1 {name=l53 lab=outp}
C {devices/lab_pin.sym} 660 1260 0 1 {name=l54 lab=gnd}
T {shorts R4 to precharge CB while pre is high} 680 1300 0 0 0.2 0.2 {}
T {WIRE LOADS} -40 1560 0 0 0.35 0.35 {}
C {devices/capa.sym} 0 1680 0 0 {name=C2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
T {wire load estimate} 20 1670 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 1650 0 0 {name=l55 lab=inp}
C {devices/lab_pin.sym} 0 1710 0 0 {name=l56 lab=gnd}
C {devices/capa.sym} 320 1680 0 0 {name=C3 m=1 value=3f footprint=1206 device="ceramic capacitor"}
T {wire load estimate} 340 1670 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 1650 0 0 {name=l57 lab=c1}
C {devices/lab_pin.sym} 320 1710 0 0 {name=l58 lab=gnd}
C {devices/capa.sym} 640 1680 0 0 {name=C4 m=1 value=3f footprint=1206 device="ceramic capacitor"}
T {wire load estimate} 660 1670 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 640 1650 0 0 {name=l59 lab=c2}
C {devices/lab_pin.sym} 640 1710 0 0 {name=l60 lab=gnd}
C {devices/capa.sym} 960 1680 0 0 {name=C5 m=1 value=5f footprint=1206 device="ceramic capacitor"}
T {wire load estimate} 980 1670 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 1650 0 0 {name=l61 lab=outn}
C {devices/lab_pin.sym} 960 1710 0 0 {name=l62 lab=gnd}
C {devices/capa.sym} 1280 1680 0 0 {name=C6 m=1 value=5f footprint=1206 device="ceramic capacitor"}
T {wire load estimate} 1300 1670 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1280 1650 0 0 {name=l63 lab=outp}
C {devices/lab_pin.sym} 1280 1710 0 0 {name=l64 lab=gnd}
