v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -600 0 0 {name=p1 lab=senp}
C {devices/iopin.sym} -300 -580 0 0 {name=p2 lab=senn}
C {devices/iopin.sym} -300 -560 0 0 {name=p3 lab=inj}
C {devices/iopin.sym} -300 -540 0 0 {name=p4 lab=fast}
C {devices/iopin.sym} -300 -520 0 0 {name=p5 lab=fastb}
C {devices/iopin.sym} -300 -500 0 0 {name=p6 lab=pre}
C {devices/iopin.sym} -300 -480 0 0 {name=p7 lab=pd}
C {devices/iopin.sym} -300 -460 0 0 {name=p8 lab=ib}
C {devices/iopin.sym} -300 -440 0 0 {name=p9 lab=vcc}
C {devices/iopin.sym} -300 -420 0 0 {name=p10 lab=gnd}
T {SENSE LOW-PASS} -60 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RAp w=1e-6 l=7.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=senp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=lap}
T {2 kohm left in fast mode} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=RBp w=0.5e-6 l=98e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l3 lab=lap}
C {devices/lab_pin.sym} 320 30 0 0 {name=l4 lab=lpp}
T {51 kohm, pole near 1.5 MHz with CLP} 280 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=MSWp l=0.4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 30 0 1 {name=l5 lab=lpp}
C {devices/lab_pin.sym} 620 0 0 0 {name=l6 lab=fastb}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l7 lab=lap}
C {devices/lab_pin.sym} 660 0 0 1 {name=l8 lab=vcc}
T {fast-mode bypass, PMOS for the 2.1 V common mode} 600 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=RAn w=1e-6 l=7.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l9 lab=senn}
C {devices/lab_pin.sym} 960 30 0 0 {name=l10 lab=lan}
T {2 kohm left in fast mode} 920 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=RBn w=0.5e-6 l=98e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l11 lab=lan}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l12 lab=lpn}
T {51 kohm, pole near 1.5 MHz with CLP} 1240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MSWn l=0.4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l13 lab=lpn}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l14 lab=fastb}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l15 lab=lan}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l16 lab=vcc}
T {fast-mode bypass, PMOS for the 2.1 V common mode} 1560 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 0 0 0 {name=CLP model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l17 lab=lpp}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l18 lab=lpn}
T {1 pF differential} 1880 45 0 0 0.2 0.2 {}
T {BIAS} -60 270 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MN0 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l19 lab=ib}
C {devices/lab_pin.sym} -20 400 0 0 {name=l20 lab=ib}
C {devices/lab_pin.sym} 20 430 0 1 {name=l21 lab=gnd}
C {devices/lab_pin.sym} 20 400 0 1 {name=l22 lab=gnd}
T {input diode, 100 uA, pin near 0.95 V} -40 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 400 0 0 {name=MNR l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 370 0 1 {name=l23 lab=pr}
C {devices/lab_pin.sym} 300 400 0 0 {name=l24 lab=ib}
C {devices/lab_pin.sym} 340 430 0 1 {name=l25 lab=gnd}
C {devices/lab_pin.sym} 340 400 0 1 {name=l26 lab=gnd}
T {10 uA reference} 280 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 400 0 0 {name=MPR l=1u w=1.85u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 430 0 1 {name=l27 lab=pr}
C {devices/lab_pin.sym} 620 400 0 0 {name=l28 lab=pr}
C {devices/lab_pin.sym} 660 370 0 1 {name=l29 lab=vcc}
C {devices/lab_pin.sym} 660 400 0 1 {name=l30 lab=vcc}
T {fold reference, 8x the fold current in a short device so pr settles fast} 600 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 400 0 0 {name=MNCB l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 370 0 1 {name=l31 lab=vbpc}
C {devices/lab_pin.sym} 940 400 0 0 {name=l32 lab=ib}
C {devices/lab_pin.sym} 980 430 0 1 {name=l33 lab=gnd}
C {devices/lab_pin.sym} 980 400 0 1 {name=l34 lab=gnd}
T {10 uA} 920 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 400 0 0 {name=MPCB l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 430 0 1 {name=l35 lab=vbpc}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l36 lab=vbpc}
C {devices/lab_pin.sym} 1300 370 0 1 {name=l37 lab=vcc}
C {devices/lab_pin.sym} 1300 400 0 1 {name=l38 lab=vcc}
T {narrow diode, VSG about 1.45 V} 1240 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 400 0 0 {name=MPNB l=1u w=1.85u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l39 lab=vbnc}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l40 lab=pr}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l41 lab=vcc}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l42 lab=vcc}
T {10 uA} 1560 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 400 0 0 {name=MNNB l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 370 0 1 {name=l43 lab=vbnc}
C {devices/lab_pin.sym} 1900 400 0 0 {name=l44 lab=vbnc}
C {devices/lab_pin.sym} 1940 430 0 1 {name=l45 lab=gnd}
C {devices/lab_pin.sym} 1940 400 0 1 {name=l46 lab=gnd}
T {narrow diode, VGS about 1.2 V} 1880 445 0 0 0.2 0.2 {}
T {SLOW OTA} -60 670 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=M1 l=3u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l47 lab=f1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l48 lab=lpp}
C {devices/lab_pin.sym} 20 830 0 1 {name=l49 lab=ts}
C {devices/lab_pin.sym} 20 800 0 1 {name=l50 lab=gnd}
T {input pair, 20x3 for matching, weak inversion} -40 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 800 0 0 {name=M2 l=3u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 770 0 1 {name=l51 lab=f2}
C {devices/lab_pin.sym} 300 800 0 0 {name=l52 lab=lpn}
C {devices/lab_pin.sym} 340 830 0 1 {name=l53 lab=ts}
C {devices/lab_pin.sym} 340 800 0 1 {name=l54 lab=gnd}
T {input pair} 280 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 800 0 0 {name=MT l=12u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 770 0 1 {name=l55 lab=ts}
C {devices/lab_pin.sym} 620 800 0 0 {name=l56 lab=ib}
C {devices/lab_pin.sym} 660 830 0 1 {name=l57 lab=gnd}
C {devices/lab_pin.sym} 660 800 0 1 {name=l58 lab=gnd}
T {tail, about 0.8 uA} 600 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 800 0 0 {name=MF1 l=9u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 830 0 1 {name=l59 lab=f1}
C {devices/lab_pin.sym} 940 800 0 0 {name=l60 lab=pr}
C {devices/lab_pin.sym} 980 770 0 1 {name=l61 lab=vcc}
C {devices/lab_pin.sym} 980 800 0 1 {name=l62 lab=vcc}
T {fold source, 1.2 uA at 0.4 V overdrive} 920 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 800 0 0 {name=MF2 l=9u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 830 0 1 {name=l63 lab=f2}
C {devices/lab_pin.sym} 1260 800 0 0 {name=l64 lab=pr}
C {devices/lab_pin.sym} 1300 770 0 1 {name=l65 lab=vcc}
C {devices/lab_pin.sym} 1300 800 0 1 {name=l66 lab=vcc}
T {fold source} 1240 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 800 0 0 {name=MC1 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l67 lab=vint}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l68 lab=vbpc}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l69 lab=f1}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l70 lab=vcc}
T {cascode} 1560 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 800 0 0 {name=MC2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 830 0 1 {name=l71 lab=m2}
C {devices/lab_pin.sym} 1900 800 0 0 {name=l72 lab=vbpc}
C {devices/lab_pin.sym} 1940 770 0 1 {name=l73 lab=f2}
C {devices/lab_pin.sym} 1940 800 0 1 {name=l74 lab=vcc}
T {cascode} 1880 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 800 0 0 {name=MNC1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 770 0 1 {name=l75 lab=vint}
C {devices/lab_pin.sym} 2220 800 0 0 {name=l76 lab=vbnc}
C {devices/lab_pin.sym} 2260 830 0 1 {name=l77 lab=b1}
C {devices/lab_pin.sym} 2260 800 0 1 {name=l78 lab=gnd}
T {cascode} 2200 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MNC2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l79 lab=m2}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l80 lab=vbnc}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l81 lab=b2}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l82 lab=gnd}
T {cascode} -40 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1200 0 0 {name=MB1 l=15u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 1170 0 1 {name=l83 lab=b1}
C {devices/lab_pin.sym} 300 1200 0 0 {name=l84 lab=m2}
C {devices/lab_pin.sym} 340 1230 0 1 {name=l85 lab=gnd}
C {devices/lab_pin.sym} 340 1200 0 1 {name=l86 lab=gnd}
T {mirror, 0.5 V overdrive for matching at low gm} 280 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1200 0 0 {name=MB2 l=15u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1170 0 1 {name=l87 lab=b2}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l88 lab=m2}
C {devices/lab_pin.sym} 660 1230 0 1 {name=l89 lab=gnd}
C {devices/lab_pin.sym} 660 1200 0 1 {name=l90 lab=gnd}
T {mirror} 600 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1200 0 0 {name=MK1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1230 0 1 {name=l91 lab=f1}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l92 lab=holdb}
C {devices/lab_pin.sym} 980 1170 0 1 {name=l93 lab=vcc}
C {devices/lab_pin.sym} 980 1200 0 1 {name=l94 lab=vcc}
T {fold nodes to vcc while held, so the pair charges ts at once} 920 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1200 0 0 {name=MK2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 1230 0 1 {name=l95 lab=f2}
C {devices/lab_pin.sym} 1260 1200 0 0 {name=l96 lab=holdb}
C {devices/lab_pin.sym} 1300 1170 0 1 {name=l97 lab=vcc}
C {devices/lab_pin.sym} 1300 1200 0 1 {name=l98 lab=vcc}
T {same as MK1} 1240 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1200 0 0 {name=MK3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l99 lab=vbpc}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l100 lab=holdb}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l101 lab=vcc}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l102 lab=vcc}
T {cascodes off while held, so the fold current stays out of vint} 1560 1245 0 0 0.2 0.2 {}
T {FAST OTA} -60 1470 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=MFA l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l103 lab=fa}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l104 lab=lpn}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l105 lab=fts}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l106 lab=gnd}
T {input pair, moderate inversion} -40 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1600 0 0 {name=MFB l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 1570 0 1 {name=l107 lab=fo}
C {devices/lab_pin.sym} 300 1600 0 0 {name=l108 lab=lpp}
C {devices/lab_pin.sym} 340 1630 0 1 {name=l109 lab=fts}
C {devices/lab_pin.sym} 340 1600 0 1 {name=l110 lab=gnd}
T {input pair} 280 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1600 0 0 {name=MFT l=2u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1570 0 1 {name=l111 lab=fts}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l112 lab=ib}
C {devices/lab_pin.sym} 660 1630 0 1 {name=l113 lab=gnd}
C {devices/lab_pin.sym} 660 1600 0 1 {name=l114 lab=gnd}
T {tail, about 80 uA, stays on between modes; sets the fast crossover, 4.5 to 21 MHz over the corners and input currents} 600 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1600 0 0 {name=MFLA l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1630 0 1 {name=l115 lab=fa}
C {devices/lab_pin.sym} 940 1600 0 0 {name=l116 lab=fa}
C {devices/lab_pin.sym} 980 1570 0 1 {name=l117 lab=vcc}
C {devices/lab_pin.sym} 980 1600 0 1 {name=l118 lab=vcc}
T {mirror load, low VSG for input headroom} 920 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1600 0 0 {name=MFLB l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 1630 0 1 {name=l119 lab=fo}
C {devices/lab_pin.sym} 1260 1600 0 0 {name=l120 lab=fa}
C {devices/lab_pin.sym} 1300 1570 0 1 {name=l121 lab=vcc}
C {devices/lab_pin.sym} 1300 1600 0 1 {name=l122 lab=vcc}
T {mirror load} 1240 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1600 0 0 {name=MFGN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1570 0 1 {name=l123 lab=fo}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l124 lab=fen}
C {devices/lab_pin.sym} 1620 1630 0 1 {name=l125 lab=vint}
C {devices/lab_pin.sym} 1620 1600 0 1 {name=l126 lab=gnd}
T {output switch} 1560 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 1600 0 0 {name=MFGP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 1630 0 1 {name=l127 lab=vint}
C {devices/lab_pin.sym} 1900 1600 0 0 {name=l128 lab=fenb}
C {devices/lab_pin.sym} 1940 1570 0 1 {name=l129 lab=fo}
C {devices/lab_pin.sym} 1940 1600 0 1 {name=l130 lab=vcc}
T {output switch} 1880 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 1600 0 0 {name=MFHN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 1570 0 1 {name=l131 lab=fo}
C {devices/lab_pin.sym} 2220 1600 0 0 {name=l132 lab=hold}
C {devices/lab_pin.sym} 2260 1630 0 1 {name=l133 lab=vref}
C {devices/lab_pin.sym} 2260 1600 0 1 {name=l134 lab=gnd}
T {parks the fast output at vref while held} 2200 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2000 0 0 {name=MFHP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l135 lab=vref}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l136 lab=holdb}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l137 lab=fo}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l138 lab=vcc}
T {same as MFHN} -40 2045 0 0 0.2 0.2 {}
T {INTEGRATOR} -60 2270 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 2400 0 0 {name=CINT model=cap_cmim w=82e-6 l=82e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l139 lab=vint}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l140 lab=vref}
T {10 pF integrating capacitor between vint and the replica gate} -40 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 2400 0 0 {name=MHN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 2370 0 1 {name=l141 lab=vint}
C {devices/lab_pin.sym} 300 2400 0 0 {name=l142 lab=hold}
C {devices/lab_pin.sym} 340 2430 0 1 {name=l143 lab=vref}
C {devices/lab_pin.sym} 340 2400 0 1 {name=l144 lab=gnd}
T {hold switch, zero injection} 280 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 2400 0 0 {name=MHP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 2430 0 1 {name=l145 lab=vref}
C {devices/lab_pin.sym} 620 2400 0 0 {name=l146 lab=holdb}
C {devices/lab_pin.sym} 660 2370 0 1 {name=l147 lab=vint}
C {devices/lab_pin.sym} 660 2400 0 1 {name=l148 lab=vcc}
T {hold switch} 600 2445 0 0 0.2 0.2 {}
T {INJECTION} -60 2670 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2800 0 0 {name=MINJ l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l149 lab=inj}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l150 lab=vint}
C {devices/lab_pin.sym} 20 2770 0 1 {name=l151 lab=vcc}
C {devices/lab_pin.sym} 20 2800 0 1 {name=l152 lab=vcc}
T {injection source, 0 to 140 uA} -40 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 2800 0 0 {name=MSINK l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 2770 0 1 {name=l153 lab=inj}
C {devices/lab_pin.sym} 300 2800 0 0 {name=l154 lab=ib}
C {devices/lab_pin.sym} 340 2830 0 1 {name=l155 lab=gnd}
C {devices/lab_pin.sym} 340 2800 0 1 {name=l156 lab=gnd}
T {fixed 40 uA sink, 34 uA at -20 C} 280 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 2800 0 0 {name=MREP l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 2830 0 1 {name=l157 lab=vref}
C {devices/lab_pin.sym} 620 2800 0 0 {name=l158 lab=vref}
C {devices/lab_pin.sym} 660 2770 0 1 {name=l159 lab=vcc}
C {devices/lab_pin.sym} 660 2800 0 1 {name=l160 lab=vcc}
T {replica of MINJ at twice the size} 600 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 2800 0 0 {name=MNREP l=2u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 2770 0 1 {name=l161 lab=vref}
C {devices/lab_pin.sym} 940 2800 0 0 {name=l162 lab=ib}
C {devices/lab_pin.sym} 980 2830 0 1 {name=l163 lab=gnd}
C {devices/lab_pin.sym} 980 2800 0 1 {name=l164 lab=gnd}
T {twice the sink current into the replica} 920 2845 0 0 0.2 0.2 {}
T {CONTROL LOGIC} -60 3070 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3200 0 0 {name=MLP1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3230 0 1 {name=l165 lab=pdb}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l166 lab=pd}
C {devices/lab_pin.sym} 20 3170 0 1 {name=l167 lab=vcc}
C {devices/lab_pin.sym} 20 3200 0 1 {name=l168 lab=vcc}
T {pdb inverter, minimum size} -40 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 3200 0 0 {name=MLN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 3170 0 1 {name=l169 lab=pdb}
C {devices/lab_pin.sym} 300 3200 0 0 {name=l170 lab=pd}
C {devices/lab_pin.sym} 340 3230 0 1 {name=l171 lab=gnd}
C {devices/lab_pin.sym} 340 3200 0 1 {name=l172 lab=gnd}
T {pdb inverter} 280 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 3200 0 0 {name=MLP2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 3230 0 1 {name=l173 lab=hx}
C {devices/lab_pin.sym} 620 3200 0 0 {name=l174 lab=pd}
C {devices/lab_pin.sym} 660 3170 0 1 {name=l175 lab=vcc}
C {devices/lab_pin.sym} 660 3200 0 1 {name=l176 lab=vcc}
T {hold = pd or pre} 600 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 3200 0 0 {name=MLP3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 3230 0 1 {name=l177 lab=holdb}
C {devices/lab_pin.sym} 940 3200 0 0 {name=l178 lab=pre}
C {devices/lab_pin.sym} 980 3170 0 1 {name=l179 lab=hx}
C {devices/lab_pin.sym} 980 3200 0 1 {name=l180 lab=vcc}
T {NOR, series PMOS at twice the width} 920 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 3200 0 0 {name=MLN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 3170 0 1 {name=l181 lab=holdb}
C {devices/lab_pin.sym} 1260 3200 0 0 {name=l182 lab=pd}
C {devices/lab_pin.sym} 1300 3230 0 1 {name=l183 lab=gnd}
C {devices/lab_pin.sym} 1300 3200 0 1 {name=l184 lab=gnd}
T {NOR} 1240 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 3200 0 0 {name=MLN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 3170 0 1 {name=l185 lab=holdb}
C {devices/lab_pin.sym} 1580 3200 0 0 {name=l186 lab=pre}
C {devices/lab_pin.sym} 1620 3230 0 1 {name=l187 lab=gnd}
C {devices/lab_pin.sym} 1620 3200 0 1 {name=l188 lab=gnd}
T {NOR} 1560 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 3200 0 0 {name=MLP4 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 3230 0 1 {name=l189 lab=hold}
C {devices/lab_pin.sym} 1900 3200 0 0 {name=l190 lab=holdb}
C {devices/lab_pin.sym} 1940 3170 0 1 {name=l191 lab=vcc}
C {devices/lab_pin.sym} 1940 3200 0 1 {name=l192 lab=vcc}
T {hold inverter, minimum size} 1880 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 3200 0 0 {name=MLN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 3170 0 1 {name=l193 lab=hold}
C {devices/lab_pin.sym} 2220 3200 0 0 {name=l194 lab=holdb}
C {devices/lab_pin.sym} 2260 3230 0 1 {name=l195 lab=gnd}
C {devices/lab_pin.sym} 2260 3200 0 1 {name=l196 lab=gnd}
T {hold inverter} 2200 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3600 0 0 {name=MLP5 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3630 0 1 {name=l197 lab=fenb}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l198 lab=fast}
C {devices/lab_pin.sym} 20 3570 0 1 {name=l199 lab=vcc}
C {devices/lab_pin.sym} 20 3600 0 1 {name=l200 lab=vcc}
T {fast output enable = fast and not hold} -40 3645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 3600 0 0 {name=MLP6 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 3630 0 1 {name=l201 lab=fenb}
C {devices/lab_pin.sym} 300 3600 0 0 {name=l202 lab=holdb}
C {devices/lab_pin.sym} 340 3570 0 1 {name=l203 lab=vcc}
C {devices/lab_pin.sym} 340 3600 0 1 {name=l204 lab=vcc}
T {NAND} 280 3645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 3600 0 0 {name=MLN5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 3570 0 1 {name=l205 lab=fenb}
C {devices/lab_pin.sym} 620 3600 0 0 {name=l206 lab=fast}
C {devices/lab_pin.sym} 660 3630 0 1 {name=l207 lab=fx}
C {devices/lab_pin.sym} 660 3600 0 1 {name=l208 lab=gnd}
T {NAND, series NMOS at twice the width} 600 3645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 3600 0 0 {name=MLN6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 3570 0 1 {name=l209 lab=fx}
C {devices/lab_pin.sym} 940 3600 0 0 {name=l210 lab=holdb}
C {devices/lab_pin.sym} 980 3630 0 1 {name=l211 lab=gnd}
C {devices/lab_pin.sym} 980 3600 0 1 {name=l212 lab=gnd}
T {NAND} 920 3645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 3600 0 0 {name=MLP7 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 3630 0 1 {name=l213 lab=fen}
C {devices/lab_pin.sym} 1260 3600 0 0 {name=l214 lab=fenb}
C {devices/lab_pin.sym} 1300 3570 0 1 {name=l215 lab=vcc}
C {devices/lab_pin.sym} 1300 3600 0 1 {name=l216 lab=vcc}
T {fen inverter, minimum size} 1240 3645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 3600 0 0 {name=MLN7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 3570 0 1 {name=l217 lab=fen}
C {devices/lab_pin.sym} 1580 3600 0 0 {name=l218 lab=fenb}
C {devices/lab_pin.sym} 1620 3630 0 1 {name=l219 lab=gnd}
C {devices/lab_pin.sym} 1620 3600 0 1 {name=l220 lab=gnd}
T {fen inverter} 1560 3645 0 0 0.2 0.2 {}
T {POWER-DOWN} -60 3870 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4000 0 0 {name=MPD1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 4030 0 1 {name=l221 lab=vref}
C {devices/lab_pin.sym} -20 4000 0 0 {name=l222 lab=pdb}
C {devices/lab_pin.sym} 20 3970 0 1 {name=l223 lab=vcc}
C {devices/lab_pin.sym} 20 4000 0 1 {name=l224 lab=vcc}
T {integrator and injection source off} -40 4045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 4000 0 0 {name=MPD2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 4030 0 1 {name=l225 lab=pr}
C {devices/lab_pin.sym} 300 4000 0 0 {name=l226 lab=pdb}
C {devices/lab_pin.sym} 340 3970 0 1 {name=l227 lab=vcc}
C {devices/lab_pin.sym} 340 4000 0 1 {name=l228 lab=vcc}
T {fold reference off, minimum size} 280 4045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 4000 0 0 {name=MPD4 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 4030 0 1 {name=l229 lab=fa}
C {devices/lab_pin.sym} 620 4000 0 0 {name=l230 lab=pdb}
C {devices/lab_pin.sym} 660 3970 0 1 {name=l231 lab=vcc}
C {devices/lab_pin.sym} 660 4000 0 1 {name=l232 lab=vcc}
T {fast mirror off, minimum size} 600 4045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 4000 0 0 {name=MPD5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 3970 0 1 {name=l233 lab=vbnc}
C {devices/lab_pin.sym} 940 4000 0 0 {name=l234 lab=pd}
C {devices/lab_pin.sym} 980 4030 0 1 {name=l235 lab=gnd}
C {devices/lab_pin.sym} 980 4000 0 1 {name=l236 lab=gnd}
T {cascode bias off, minimum size} 920 4045 0 0 0.2 0.2 {}
T {WIRE LOADS} -60 4270 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 4400 0 0 {name=C1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 4370 0 0 {name=l237 lab=senp}
C {devices/lab_pin.sym} 0 4430 0 0 {name=l238 lab=gnd}
T {wire load estimate} -40 4445 0 0 0.2 0.2 {}
C {devices/capa.sym} 320 4400 0 0 {name=C2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 320 4370 0 0 {name=l239 lab=senn}
C {devices/lab_pin.sym} 320 4430 0 0 {name=l240 lab=gnd}
T {wire load estimate} 280 4445 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 4400 0 0 {name=C3 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 640 4370 0 0 {name=l241 lab=inj}
C {devices/lab_pin.sym} 640 4430 0 0 {name=l242 lab=gnd}
T {wire load estimate} 600 4445 0 0 0.2 0.2 {}
