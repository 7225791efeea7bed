v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -600 0 0 {name=p1 lab=pd}
C {devices/iopin.sym} -300 -580 0 0 {name=p2 lab=pdb}
C {devices/iopin.sym} -300 -560 0 0 {name=p3 lab=pre}
C {devices/iopin.sym} -300 -540 0 0 {name=p4 lab=ib_tia}
C {devices/iopin.sym} -300 -520 0 0 {name=p5 lab=ib_ch}
C {devices/iopin.sym} -300 -500 0 0 {name=p6 lab=ib_pa}
C {devices/iopin.sym} -300 -480 0 0 {name=p7 lab=ib_buf}
C {devices/iopin.sym} -300 -460 0 0 {name=p8 lab=ib_ocl}
C {devices/iopin.sym} -300 -440 0 0 {name=p9 lab=vcc}
C {devices/iopin.sym} -300 -420 0 0 {name=p10 lab=gnd}
T {PTAT CORE} -60 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vb}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=gnd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=gnd}
T {unit emitter, 100 uA} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 lab=c2}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=vb}
C {devices/lab_pin.sym} 340 30 0 1 {name=l7 lab=e2}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=gnd}
T {8 emitters, ln 8 delta-VBE} 280 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 640 0 0 0 {name=R1 w=1e-6 l=75e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l9 lab=e2}
C {devices/lab_pin.sym} 640 30 0 0 {name=l10 lab=gnd}
T {about 540 ohm on rsil, the loads' own type, so gm R holds over temperature and corner} 600 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=MPA l=1u w=18u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 30 0 1 {name=l11 lab=pg}
C {devices/lab_pin.sym} 940 0 0 0 {name=l12 lab=pg}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l13 lab=vcc}
C {devices/lab_pin.sym} 980 0 0 1 {name=l14 lab=vcc}
T {core diode, VSG about 1.2 V} 920 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=MPB l=1u w=18u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l15 lab=vb}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l16 lab=pg}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l17 lab=vcc}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l18 lab=vcc}
T {1:1 into Q1} 1240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 0 0 0 {name=MCAS l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l21 lab=pg}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l22 lab=pdb}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l23 lab=c2}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l24 lab=gnd}
T {cascode and power-down switch, holds Q2 VCE below 1.6 V} 1880 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 0 0 0 {name=MCL l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 -30 0 1 {name=l200 lab=c2}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l201 lab=c2}
C {devices/lab_pin.sym} 2260 30 0 1 {name=l202 lab=vb}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l203 lab=gnd}
T {clamps Q2 collector-base near one threshold while the mirror gates discharge at wake-up, off at 0.55 V} 2200 45 0 0 0.2 0.2 {}
T {OUTPUT MIRRORS} -60 270 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MO1 l=1u w=18u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l25 lab=ib_tia}
C {devices/lab_pin.sym} -20 400 0 0 {name=l26 lab=pg}
C {devices/lab_pin.sym} 20 370 0 1 {name=l27 lab=vcc}
C {devices/lab_pin.sym} 20 400 0 1 {name=l28 lab=vcc}
T {1:1, 100 uA} -40 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 400 0 0 {name=MO2 l=1u w=18u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 430 0 1 {name=l29 lab=ib_ch}
C {devices/lab_pin.sym} 300 400 0 0 {name=l30 lab=pg}
C {devices/lab_pin.sym} 340 370 0 1 {name=l31 lab=vcc}
C {devices/lab_pin.sym} 340 400 0 1 {name=l32 lab=vcc}
T {1:1, 100 uA} 280 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 400 0 0 {name=MO3 l=1u w=18u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 430 0 1 {name=l33 lab=ib_pa}
C {devices/lab_pin.sym} 620 400 0 0 {name=l34 lab=pg}
C {devices/lab_pin.sym} 660 370 0 1 {name=l35 lab=vcc}
C {devices/lab_pin.sym} 660 400 0 1 {name=l36 lab=vcc}
T {1:1, 100 uA} 600 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 400 0 0 {name=MO4 l=1u w=18u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 430 0 1 {name=l37 lab=ib_buf}
C {devices/lab_pin.sym} 940 400 0 0 {name=l38 lab=pg}
C {devices/lab_pin.sym} 980 370 0 1 {name=l39 lab=vcc}
C {devices/lab_pin.sym} 980 400 0 1 {name=l40 lab=vcc}
T {1:1, 100 uA} 920 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 400 0 0 {name=MO5 l=1u w=18u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 430 0 1 {name=l41 lab=ib_ocl}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l42 lab=pg}
C {devices/lab_pin.sym} 1300 370 0 1 {name=l43 lab=vcc}
C {devices/lab_pin.sym} 1300 400 0 1 {name=l44 lab=vcc}
T {1:1, 100 uA} 1240 445 0 0 0.2 0.2 {}
T {BOOST WHILE PRE} -60 670 0 0 0.3 0.3 {}
T {No boost leg for the TIA, whose tail must run at its own current while pre sets CB (else CB is precharged 0.2 V low), nor for the Cherry-Hooper stage, whose doubled drops while the TIA is still unbalanced put the PA input 1.2 V below its collector} 280 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MBSW l=0.4u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l45 lab=bst}
C {devices/lab_pin.sym} -20 800 0 0 {name=l46 lab=preb}
C {devices/lab_pin.sym} 20 770 0 1 {name=l47 lab=vcc}
C {devices/lab_pin.sym} 20 800 0 1 {name=l48 lab=vcc}
T {shared boost switch, 0.3 mA at 10 mV} -40 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 800 0 0 {name=MBOFF l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 830 0 1 {name=l300 lab=bst}
C {devices/lab_pin.sym} 2500 800 0 0 {name=l301 lab=pre}
C {devices/lab_pin.sym} 2540 770 0 1 {name=l302 lab=pg}
C {devices/lab_pin.sym} 2540 800 0 1 {name=l303 lab=vcc}
T {ties the boost line to pg while pre is low, so no node floats at DC} 2480 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 800 0 0 {name=MB3 l=1u w=18u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 830 0 1 {name=l57 lab=ib_pa}
C {devices/lab_pin.sym} 940 800 0 0 {name=l58 lab=pg}
C {devices/lab_pin.sym} 980 770 0 1 {name=l59 lab=bst}
C {devices/lab_pin.sym} 980 800 0 1 {name=l60 lab=vcc}
T {1:1, doubles the output while pre is high} 920 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 800 0 0 {name=MB4 l=1u w=18u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 830 0 1 {name=l61 lab=ib_buf}
C {devices/lab_pin.sym} 1260 800 0 0 {name=l62 lab=pg}
C {devices/lab_pin.sym} 1300 770 0 1 {name=l63 lab=bst}
C {devices/lab_pin.sym} 1300 800 0 1 {name=l64 lab=vcc}
T {1:1, doubles the output while pre is high} 1240 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 800 0 0 {name=MB5 l=1u w=18u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l65 lab=ib_ocl}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l66 lab=pg}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l67 lab=bst}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l68 lab=vcc}
T {1:1, doubles the output while pre is high} 1560 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 800 0 0 {name=MPI l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 830 0 1 {name=l69 lab=preb}
C {devices/lab_pin.sym} 1900 800 0 0 {name=l70 lab=pre}
C {devices/lab_pin.sym} 1940 770 0 1 {name=l71 lab=vcc}
C {devices/lab_pin.sym} 1940 800 0 1 {name=l72 lab=vcc}
T {inverter} 1880 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 800 0 0 {name=MNI l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 770 0 1 {name=l73 lab=preb}
C {devices/lab_pin.sym} 2220 800 0 0 {name=l74 lab=pre}
C {devices/lab_pin.sym} 2260 830 0 1 {name=l75 lab=gnd}
C {devices/lab_pin.sym} 2260 800 0 1 {name=l76 lab=gnd}
T {inverter} 2200 845 0 0 0.2 0.2 {}
T {START-UP} -60 1070 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MPS l=1u w=4.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l77 lab=sx}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l78 lab=pg}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l79 lab=vcc}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l80 lab=vcc}
T {quarter copy of the core current} -40 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1200 0 0 {name=MNL l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 1170 0 1 {name=l81 lab=sx}
C {devices/lab_pin.sym} 300 1200 0 0 {name=l82 lab=vcc}
C {devices/lab_pin.sym} 340 1230 0 1 {name=l83 lab=gnd}
C {devices/lab_pin.sym} 340 1200 0 1 {name=l84 lab=gnd}
T {weak sink, start-up stops above a fifth of the core current} 280 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1200 0 0 {name=MSTEN l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1230 0 1 {name=l85 lab=sten}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l86 lab=pd}
C {devices/lab_pin.sym} 660 1170 0 1 {name=l87 lab=vcc}
C {devices/lab_pin.sym} 660 1200 0 1 {name=l88 lab=vcc}
T {opens the start-up path in power-down} 600 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1200 0 0 {name=MST l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1230 0 1 {name=l89 lab=vb}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l90 lab=sx}
C {devices/lab_pin.sym} 980 1170 0 1 {name=l91 lab=sten}
C {devices/lab_pin.sym} 980 1200 0 1 {name=l92 lab=vcc}
T {start-up device, fires while the core is off} 920 1245 0 0 0.2 0.2 {}
T {POWER-DOWN} -60 1470 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=MPU l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l93 lab=pg}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l94 lab=pdb}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l95 lab=vcc}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l96 lab=vcc}
T {mirror gates to vcc} -40 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1600 0 0 {name=MNVB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 1570 0 1 {name=l97 lab=vb}
C {devices/lab_pin.sym} 300 1600 0 0 {name=l98 lab=pd}
C {devices/lab_pin.sym} 340 1630 0 1 {name=l99 lab=gnd}
C {devices/lab_pin.sym} 340 1600 0 1 {name=l100 lab=gnd}
T {base clamp, minimum size} 280 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1600 0 0 {name=MNC2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1570 0 1 {name=l101 lab=c2}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l102 lab=pd}
C {devices/lab_pin.sym} 660 1630 0 1 {name=l103 lab=gnd}
C {devices/lab_pin.sym} 660 1600 0 1 {name=l104 lab=gnd}
T {keeps Q2 collector-base voltage at zero} 600 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1600 0 0 {name=MNO1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1570 0 1 {name=l105 lab=ib_tia}
C {devices/lab_pin.sym} 940 1600 0 0 {name=l106 lab=pd}
C {devices/lab_pin.sym} 980 1630 0 1 {name=l107 lab=gnd}
C {devices/lab_pin.sym} 980 1600 0 1 {name=l108 lab=gnd}
T {output clamp} 920 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1600 0 0 {name=MNO2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 1570 0 1 {name=l109 lab=ib_ch}
C {devices/lab_pin.sym} 1260 1600 0 0 {name=l110 lab=pd}
C {devices/lab_pin.sym} 1300 1630 0 1 {name=l111 lab=gnd}
C {devices/lab_pin.sym} 1300 1600 0 1 {name=l112 lab=gnd}
T {output clamp} 1240 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1600 0 0 {name=MNO3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1570 0 1 {name=l113 lab=ib_pa}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l114 lab=pd}
C {devices/lab_pin.sym} 1620 1630 0 1 {name=l115 lab=gnd}
C {devices/lab_pin.sym} 1620 1600 0 1 {name=l116 lab=gnd}
T {output clamp} 1560 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1600 0 0 {name=MNO4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 1570 0 1 {name=l117 lab=ib_buf}
C {devices/lab_pin.sym} 1900 1600 0 0 {name=l118 lab=pd}
C {devices/lab_pin.sym} 1940 1630 0 1 {name=l119 lab=gnd}
C {devices/lab_pin.sym} 1940 1600 0 1 {name=l120 lab=gnd}
T {output clamp} 1880 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 1600 0 0 {name=MNO5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 1570 0 1 {name=l121 lab=ib_ocl}
C {devices/lab_pin.sym} 2220 1600 0 0 {name=l122 lab=pd}
C {devices/lab_pin.sym} 2260 1630 0 1 {name=l123 lab=gnd}
C {devices/lab_pin.sym} 2260 1600 0 1 {name=l124 lab=gnd}
T {output clamp} 2200 1645 0 0 0.2 0.2 {}
T {WIRE LOADS} -60 1870 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 2000 0 0 {name=C1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1970 0 0 {name=l125 lab=ib_tia}
C {devices/lab_pin.sym} 0 2030 0 0 {name=l126 lab=gnd}
T {wire load estimate} -40 2045 0 0 0.2 0.2 {}
C {devices/capa.sym} 320 2000 0 0 {name=C2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 320 1970 0 0 {name=l127 lab=ib_ch}
C {devices/lab_pin.sym} 320 2030 0 0 {name=l128 lab=gnd}
T {wire load estimate} 280 2045 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 2000 0 0 {name=C3 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 640 1970 0 0 {name=l129 lab=ib_pa}
C {devices/lab_pin.sym} 640 2030 0 0 {name=l130 lab=gnd}
T {wire load estimate} 600 2045 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 2000 0 0 {name=C4 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 960 1970 0 0 {name=l131 lab=ib_buf}
C {devices/lab_pin.sym} 960 2030 0 0 {name=l132 lab=gnd}
T {wire load estimate} 920 2045 0 0 0.2 0.2 {}
C {devices/capa.sym} 1280 2000 0 0 {name=C5 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1280 1970 0 0 {name=l133 lab=ib_ocl}
C {devices/lab_pin.sym} 1280 2030 0 0 {name=l134 lab=gnd}
T {wire load estimate} 1240 2045 0 0 0.2 0.2 {}
