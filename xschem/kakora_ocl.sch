v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {SENSE LOW-PASS} -1060 -740 0 0 0.35 0.35 {}
T {SLOW OTA} -320 -740 0 0 0.35 0.35 {}
T {INTEGRATOR} 840 -740 0 0 0.35 0.35 {}
T {INJECTION} 1480 -740 0 0 0.35 0.35 {}
T {BIAS} -1060 360 0 0 0.35 0.35 {}
T {FAST OTA} 100 360 0 0 0.35 0.35 {}
T {CONTROL LOGIC} -1060 1160 0 0 0.35 0.35 {}
C {devices/ipin.sym} -1100 -640 0 0 {name=p1 lab=senp}
C {devices/ipin.sym} -1100 -280 0 0 {name=p2 lab=senn}
C {devices/opin.sym} 2020 -200 0 0 {name=p3 lab=inj}
C {devices/ipin.sym} -1100 1300 0 0 {name=p4 lab=fast}
C {devices/ipin.sym} -1100 -440 0 0 {name=p5 lab=fastb}
C {devices/ipin.sym} -1100 1340 0 0 {name=p6 lab=pre}
C {devices/ipin.sym} -1100 1380 0 0 {name=p7 lab=pd}
C {devices/ipin.sym} -1100 700 0 0 {name=p8 lab=ib}
C {devices/iopin.sym} -1120 -760 0 1 {name=p9 lab=vcc}
C {devices/iopin.sym} -1120 1800 0 1 {name=p10 lab=gnd}
C {devices/lab_pin.sym} -1120 300 0 0 {name=l1 lab=gnd}
C {devices/lab_pin.sym} -1120 420 0 0 {name=l2 lab=vcc}
C {devices/lab_pin.sym} -1120 1100 0 0 {name=l3 lab=gnd}
C {devices/lab_pin.sym} -1120 1220 0 0 {name=l4 lab=vcc}
C {devices/lab_pin.sym} -1040 1300 0 1 {name=l5 lab=fast}
C {devices/lab_pin.sym} -1040 1340 0 1 {name=l6 lab=pre}
C {sg13g2_pr/rppd.sym} -900 -580 0 0 {name=RAp w=1e-6 l=7.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=""}
T {2 kohm left in fast mode} -750 -595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -920 -440 0 0 {name=MSWp l=0.4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {fast-mode bypass, PMOS
for the 2.1 V common mode} -1000 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -740 -440 0 0 {name=RBp w=0.5e-6 l=98e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=""}
T {51 kohm, pole near
1.5 MHz with CLP} -720 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -900 -440 0 1 {name=l7 lab=vcc}
C {sg13g2_pr/rppd.sym} -900 -220 0 0 {name=RAn w=1e-6 l=7.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=""}
T {2 kohm left in fast mode} -750 -235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -920 -80 0 0 {name=MSWn l=0.4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {fast-mode bypass, PMOS
for the 2.1 V common mode} -1000 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -740 -80 0 0 {name=RBn w=0.5e-6 l=98e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=""}
T {51 kohm, pole near
1.5 MHz with CLP} -720 0 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -900 -80 0 1 {name=l8 lab=vcc}
C {devices/lab_pin.sym} -960 -80 0 0 {name=l9 lab=fastb}
C {devices/capa.sym} -1020 -590 0 0 {name=C1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
T {wire load
estimate} -1090 -540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1020 -560 0 1 {name=l10 lab=gnd}
C {devices/capa.sym} -1020 -230 0 0 {name=C2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
T {wire load
estimate} -1090 -180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1020 -200 0 1 {name=l11 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} -560 -200 0 0 {name=CLP model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {1 pF differential} -540 -150 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} -640 -380 0 0 {name=l12 lab=lpp}
C {devices/lab_wire.sym} -640 -20 0 0 {name=l13 lab=lpn}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -580 0 0 {name=MF2 l=9u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {fold source} 170 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -580 0 0 {name=MK2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {same as MK1} 350 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -580 0 0 {name=MF1 l=9u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {fold source, 1.2 uA
at 0.4 V overdrive} 630 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -580 0 0 {name=MK1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {fold nodes to vcc while held,
so the pair charges ts at once} 810 -710 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 -580 0 0 {name=l14 lab=pr}
C {devices/lab_pin.sym} 560 -580 0 0 {name=l15 lab=pr}
C {devices/lab_pin.sym} 280 -580 0 0 {name=l16 lab=holdb}
C {devices/lab_pin.sym} 740 -580 0 0 {name=l17 lab=holdb}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -380 0 1 {name=MC2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode} 230 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -380 0 0 {name=MC1 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode} 670 -395 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -380 0 1 {name=l18 lab=vbpc}
C {devices/lab_pin.sym} 560 -380 0 0 {name=l19 lab=vbpc}
C {devices/lab_pin.sym} 160 -380 0 0 {name=l20 lab=vcc}
C {devices/lab_pin.sym} 620 -380 0 1 {name=l21 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 -230 0 1 {name=MNC2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode} 230 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -230 0 0 {name=MNC1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode} 670 -245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l22 lab=vbnc}
C {devices/lab_pin.sym} 560 -230 0 0 {name=l23 lab=vbnc}
C {devices/lab_pin.sym} 160 -230 0 0 {name=l24 lab=gnd}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l25 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 -80 0 1 {name=MB2 l=15u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {mirror} 90 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -80 0 0 {name=MB1 l=15u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {mirror, 0.5 V overdrive
for matching at low gm} 640 -20 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 280 -310 0 0 {name=l26 lab=m2}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -250 0 0 {name=M1 l=3u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {input pair, 20x3 for
matching, weak inversion} -440 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -40 -250 0 1 {name=M2 l=3u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {input pair} 30 -240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 -250 0 1 {name=l27 lab=gnd}
C {devices/lab_pin.sym} -60 -250 0 0 {name=l28 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} -190 -100 0 0 {name=MT l=12u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {tail, about 0.8 uA} -150 -45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -230 -100 0 0 {name=l29 lab=ib}
C {devices/lab_wire.sym} -170 -160 3 0 {name=l30 lab=ts}
C {devices/lab_wire.sym} 820 -310 0 0 {name=l31 lab=vint}
C {sg13g2_pr/cap_cmim.sym} 880 -210 0 0 {name=CINT model=cap_cmim w=82e-6 l=82e-6 m=1 spiceprefix=X}
T {10 pF integrating capacitor
between vint and the replica
gate} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 -210 0 0 {name=MHN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hold switch,
zero injection} 1060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -210 0 0 {name=MHP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {hold switch} 1220 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -210 0 0 {name=l32 lab=hold}
C {devices/lab_pin.sym} 1200 -210 0 0 {name=l33 lab=holdb}
C {devices/lab_pin.sym} 1080 -210 0 1 {name=l34 lab=gnd}
C {devices/lab_pin.sym} 1260 -210 0 1 {name=l35 lab=vcc}
C {devices/lab_wire.sym} 960 -100 0 0 {name=l36 lab=vref}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -580 0 0 {name=MREP l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {replica of MINJ
at twice the size} 1470 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 -580 0 0 {name=MPD1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {integrator and injection
source off} 1670 -710 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 -580 0 0 {name=l37 lab=pdb}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=MNREP l=2u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {twice the sink current
into the replica} 1480 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 0 0 0 {name=l38 lab=ib}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -310 0 0 {name=MINJ l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {injection source,
0 to 140 uA} 1840 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -100 0 0 {name=MSINK l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {fixed 40 uA sink,
34 uA at -20 C} 1840 -40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1760 -100 0 0 {name=l39 lab=ib}
C {devices/capa.sym} 1940 -150 0 0 {name=C3 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1940 -120 0 1 {name=l40 lab=gnd}
T {wire load estimate} 1890 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 920 0 1 {name=MN0 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {input diode, 100 uA,
pin near 0.95 V} -1080 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -720 920 0 0 {name=MNR l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {10 uA reference} -690 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -680 560 0 1 {name=MPR l=1u w=1.85u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {fold reference, 8x the fold
current in a short device so
pr settles fast} -690 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -520 560 0 0 {name=MPNB l=1u w=1.85u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {10 uA} -480 620 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} -700 760 3 0 {name=l41 lab=pr}
C {sg13g2_pr/sg13_hv_nmos.sym} -520 920 0 0 {name=MNNB l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {narrow diode,
VGS about 1.2 V} -490 1000 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} -500 760 3 0 {name=l42 lab=vbnc}
C {sg13g2_pr/sg13_hv_nmos.sym} -360 920 0 0 {name=MPD5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode bias off,
minimum size} -330 1000 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -400 920 0 0 {name=l43 lab=pd}
C {sg13g2_pr/sg13_hv_pmos.sym} -960 560 0 0 {name=MPD2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {fold reference off,
minimum size} -930 465 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1000 560 0 0 {name=l44 lab=pdb}
C {sg13g2_pr/sg13_hv_pmos.sym} -220 560 0 0 {name=MPCB l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {narrow diode,
VSG about 1.45 V} -190 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -220 920 0 0 {name=MNCB l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {10 uA} -190 1000 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -260 920 0 0 {name=l45 lab=ib}
C {devices/lab_wire.sym} -200 760 3 0 {name=l46 lab=vbpc}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 560 0 0 {name=MK3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascodes off while held, so the
fold current stays out of vint} -30 690 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -100 560 0 0 {name=l47 lab=holdb}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 560 0 1 {name=MFLA l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror load, low VSG
for input headroom} 210 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 560 0 0 {name=MFLB l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror load} 610 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 560 0 0 {name=MPD4 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {fast mirror off,
minimum size} 210 700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 560 0 0 {name=l48 lab=pdb}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 800 0 0 {name=MFA l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {input pair,
moderate inversion} 250 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 800 0 1 {name=MFB l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {input pair} 660 860 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 340 800 0 0 {name=l49 lab=lpn}
C {devices/lab_pin.sym} 660 800 0 1 {name=l50 lab=lpp}
C {devices/lab_pin.sym} 400 800 0 1 {name=l51 lab=gnd}
C {devices/lab_pin.sym} 600 800 0 0 {name=l52 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 960 0 0 {name=MFT l=2u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {tail, about 80 uA, stays on between modes; sets the fast
crossover, 4.5 to 21 MHz over the corners and input currents} 520 1010 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 440 960 0 0 {name=l53 lab=ib}
C {devices/lab_wire.sym} 400 720 3 0 {name=l54 lab=fa}
C {devices/lab_wire.sym} 720 680 0 0 {name=l55 lab=fo}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 800 0 0 {name=MFGN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {output switch} 870 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 800 0 0 {name=MFGP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {output switch} 1050 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 800 0 0 {name=MFHN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {parks the fast output
at vref while held} 1250 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 800 0 0 {name=MFHP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {same as MFHN} 1430 900 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 950 870 0 0 {name=l56 lab=vint}
C {devices/lab_wire.sym} 1330 870 0 0 {name=l57 lab=vref}
C {devices/lab_pin.sym} 800 800 0 0 {name=l58 lab=fen}
C {devices/lab_pin.sym} 980 800 0 0 {name=l59 lab=fenb}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l60 lab=hold}
C {devices/lab_pin.sym} 1360 800 0 0 {name=l61 lab=holdb}
C {devices/lab_pin.sym} 860 800 0 1 {name=l62 lab=gnd}
C {devices/lab_pin.sym} 1240 800 0 1 {name=l63 lab=gnd}
C {devices/lab_pin.sym} 1040 800 0 1 {name=l64 lab=vcc}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l65 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} -820 1360 0 0 {name=MLP1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pdb inverter, minimum size} -790 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -820 1680 0 0 {name=MLN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pdb inverter} -790 1730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -740 1520 0 1 {name=l66 lab=pdb}
C {sg13g2_pr/sg13_hv_pmos.sym} -480 1340 0 0 {name=MLP2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {hold = pd or pre} -450 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -480 1480 0 0 {name=MLP3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {NOR, series PMOS at twice the width} -450 1525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -480 1680 0 0 {name=MLN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NOR} -450 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -280 1680 0 0 {name=MLN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NOR} -250 1730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -460 1480 0 1 {name=l67 lab=vcc}
C {devices/lab_pin.sym} -520 1340 0 0 {name=l68 lab=pd}
C {devices/lab_pin.sym} -520 1480 0 0 {name=l69 lab=pre}
C {devices/lab_pin.sym} -520 1680 0 0 {name=l70 lab=pd}
C {devices/lab_pin.sym} -320 1680 0 0 {name=l71 lab=pre}
C {devices/lab_pin.sym} -200 1590 0 1 {name=l72 lab=holdb}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 1360 0 0 {name=MLP4 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {hold inverter, minimum size} 10 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 1680 0 0 {name=MLN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hold inverter} 10 1730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -80 1520 0 0 {name=l73 lab=holdb}
C {devices/lab_pin.sym} 60 1520 0 1 {name=l74 lab=hold}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1360 0 0 {name=MLP5 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {fast output enable =
fast and not hold} 350 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1360 0 0 {name=MLP6 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {NAND} 550 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1560 0 0 {name=MLN5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NAND, series NMOS
at twice the width} 350 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1700 0 0 {name=MLN6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NAND} 350 1745 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 340 1560 0 1 {name=l75 lab=gnd}
C {devices/lab_pin.sym} 280 1360 0 0 {name=l76 lab=fast}
C {devices/lab_pin.sym} 480 1360 0 0 {name=l77 lab=holdb}
C {devices/lab_pin.sym} 280 1560 0 0 {name=l78 lab=fast}
C {devices/lab_pin.sym} 280 1700 0 0 {name=l79 lab=holdb}
C {devices/lab_pin.sym} 600 1460 0 1 {name=l80 lab=fenb}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 1360 0 0 {name=MLP7 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {fen inverter, minimum size} 850 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 1680 0 0 {name=MLN7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {fen inverter} 850 1730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 760 1520 0 0 {name=l81 lab=fenb}
C {devices/lab_pin.sym} 900 1520 0 1 {name=l82 lab=fen}
N -1120 -760 2000 -760 {lab=vcc}
N -1120 300 2000 300 {lab=gnd}
N -1120 420 1540 420 {lab=vcc}
N -1120 1100 1540 1100 {lab=gnd}
N -1120 1220 1120 1220 {lab=vcc}
N -1120 1800 1120 1800 {lab=gnd}
N -1100 1300 -1040 1300 {lab=fast}
N -1100 1340 -1040 1340 {lab=pre}
N -1100 -640 -900 -640 {lab=senp}
N -900 -640 -900 -610 {lab=senp}
N -900 -550 -900 -470 {}
N -900 -500 -740 -500 {}
N -740 -500 -740 -470 {}
N -900 -410 -900 -380 {lab=lpp}
N -740 -410 -740 -380 {lab=lpp}
N -1100 -280 -900 -280 {lab=senn}
N -900 -280 -900 -250 {lab=senn}
N -900 -190 -900 -110 {}
N -900 -140 -740 -140 {}
N -740 -140 -740 -110 {}
N -900 -50 -900 -20 {lab=lpn}
N -740 -50 -740 -20 {lab=lpn}
N -1100 -440 -940 -440 {lab=fastb}
N -940 -80 -960 -80 {lab=fastb}
N -1020 -640 -1020 -620 {lab=senp}
N -1020 -280 -1020 -260 {lab=senn}
N -560 -380 -560 -230 {lab=lpp}
N -560 -170 -560 -20 {lab=lpn}
N 160 -610 160 -760 {lab=vcc}
N 160 -580 160 -610 {lab=vcc}
N 340 -610 340 -760 {lab=vcc}
N 340 -580 340 -610 {lab=vcc}
N 620 -610 620 -760 {lab=vcc}
N 620 -580 620 -610 {lab=vcc}
N 800 -610 800 -760 {lab=vcc}
N 800 -580 800 -610 {lab=vcc}
N 120 -580 100 -580 {lab=pr}
N 580 -580 560 -580 {lab=pr}
N 300 -580 280 -580 {lab=holdb}
N 760 -580 740 -580 {lab=holdb}
N 340 -550 340 -530 {}
N 340 -530 160 -530 {}
N 800 -550 800 -530 {}
N 800 -530 620 -530 {}
N 200 -380 220 -380 {lab=vbpc}
N 580 -380 560 -380 {lab=vbpc}
N 160 -550 160 -410 {}
N 620 -550 620 -410 {}
N 200 -230 220 -230 {lab=vbnc}
N 580 -230 560 -230 {lab=vbnc}
N 160 -350 160 -260 {lab=m2}
N 620 -350 620 -260 {lab=vint}
N 160 -200 160 -110 {}
N 620 -200 620 -110 {}
N 200 -80 580 -80 {lab=m2}
N 160 -310 390 -310 {lab=m2}
N 390 -310 390 -80 {lab=m2}
N 620 -80 620 -50 {lab=gnd}
N 160 -80 160 -50 {lab=gnd}
N 620 -50 620 300 {lab=gnd}
N 160 -50 160 300 {lab=gnd}
N -280 -280 -280 -490 {}
N -280 -490 620 -490 {}
N -60 -280 -60 -450 {}
N -60 -450 160 -450 {}
N -280 -220 -280 -190 {lab=ts}
N -280 -190 -60 -190 {lab=ts}
N -60 -190 -60 -220 {lab=ts}
N -170 -190 -170 -130 {lab=ts}
N -210 -100 -230 -100 {lab=ib}
N -170 -100 -170 -70 {lab=gnd}
N -170 -70 -170 300 {lab=gnd}
N -900 -380 -360 -380 {lab=lpp}
N -360 -380 -360 -250 {lab=lpp}
N -360 -250 -320 -250 {lab=lpp}
N -900 -20 20 -20 {lab=lpn}
N 20 -20 20 -250 {lab=lpn}
N 20 -250 -20 -250 {lab=lpn}
N 620 -310 1780 -310 {lab=vint}
N 880 -310 880 -240 {lab=vint}
N 880 -180 880 -100 {lab=vref}
N 1080 -310 1080 -240 {lab=vint}
N 1080 -180 1080 -100 {lab=vref}
N 1260 -310 1260 -240 {lab=vint}
N 1260 -180 1260 -100 {lab=vref}
N 1040 -210 1020 -210 {lab=hold}
N 1220 -210 1200 -210 {lab=holdb}
N 880 -100 1460 -100 {lab=vref}
N 1460 -610 1460 -760 {lab=vcc}
N 1460 -580 1460 -610 {lab=vcc}
N 1460 -550 1460 -520 {lab=vref}
N 1460 -520 1400 -520 {lab=vref}
N 1400 -520 1400 -580 {lab=vref}
N 1400 -580 1420 -580 {lab=vref}
N 1660 -610 1660 -760 {lab=vcc}
N 1660 -580 1660 -610 {lab=vcc}
N 1620 -580 1600 -580 {lab=pdb}
N 1660 -550 1660 -500 {lab=vref}
N 1660 -500 1460 -500 {lab=vref}
N 1420 0 1400 0 {lab=ib}
N 1460 0 1460 30 {lab=gnd}
N 1460 30 1460 300 {lab=gnd}
N 1460 -520 1460 -30 {lab=vref}
N 1820 -340 1820 -760 {lab=vcc}
N 1820 -310 1820 -340 {lab=vcc}
N 1780 -100 1760 -100 {lab=ib}
N 1820 -100 1820 -70 {lab=gnd}
N 1820 -70 1820 300 {lab=gnd}
N 1820 -280 1820 -130 {lab=inj}
N 1820 -200 2020 -200 {lab=inj}
N 1940 -200 1940 -180 {lab=inj}
N -1100 700 -920 700 {lab=ib}
N -920 700 -920 890 {lab=ib}
N -920 860 -860 860 {lab=ib}
N -860 860 -860 920 {lab=ib}
N -880 920 -740 920 {lab=ib}
N -660 560 -540 560 {lab=pr}
N -700 620 -640 620 {lab=pr}
N -640 620 -640 560 {lab=pr}
N -700 590 -700 890 {lab=pr}
N -500 590 -500 890 {lab=vbnc}
N -500 860 -560 860 {lab=vbnc}
N -560 860 -560 920 {lab=vbnc}
N -560 920 -540 920 {lab=vbnc}
N -340 890 -340 840 {lab=vbnc}
N -340 840 -500 840 {lab=vbnc}
N -380 920 -400 920 {lab=pd}
N -940 590 -940 650 {lab=pr}
N -940 650 -700 650 {lab=pr}
N -980 560 -1000 560 {lab=pdb}
N -200 590 -200 620 {lab=vbpc}
N -200 620 -260 620 {lab=vbpc}
N -260 620 -260 560 {lab=vbpc}
N -260 560 -240 560 {lab=vbpc}
N -200 620 -200 890 {lab=vbpc}
N -240 920 -260 920 {lab=ib}
N -40 590 -40 650 {lab=vbpc}
N -40 650 -200 650 {lab=vbpc}
N -80 560 -100 560 {lab=holdb}
N -700 530 -700 420 {lab=vcc}
N -700 560 -700 530 {lab=vcc}
N -500 530 -500 420 {lab=vcc}
N -500 560 -500 530 {lab=vcc}
N -200 530 -200 420 {lab=vcc}
N -200 560 -200 530 {lab=vcc}
N -40 530 -40 420 {lab=vcc}
N -40 560 -40 530 {lab=vcc}
N -940 530 -940 420 {lab=vcc}
N -940 560 -940 530 {lab=vcc}
N -920 950 -920 1100 {lab=gnd}
N -920 920 -920 950 {lab=gnd}
N -700 950 -700 1100 {lab=gnd}
N -700 920 -700 950 {lab=gnd}
N -500 950 -500 1100 {lab=gnd}
N -500 920 -500 950 {lab=gnd}
N -200 950 -200 1100 {lab=gnd}
N -200 920 -200 950 {lab=gnd}
N -340 950 -340 1100 {lab=gnd}
N -340 920 -340 950 {lab=gnd}
N 440 560 560 560 {lab=fa}
N 400 620 460 620 {lab=fa}
N 460 620 460 560 {lab=fa}
N 200 590 200 650 {lab=fa}
N 200 650 400 650 {lab=fa}
N 160 560 140 560 {lab=pdb}
N 400 530 400 420 {lab=vcc}
N 400 560 400 530 {lab=vcc}
N 600 530 600 420 {lab=vcc}
N 600 560 600 530 {lab=vcc}
N 200 530 200 420 {lab=vcc}
N 200 560 200 530 {lab=vcc}
N 360 800 340 800 {lab=lpn}
N 640 800 660 800 {lab=lpp}
N 400 590 400 770 {lab=fa}
N 600 590 600 770 {lab=fo}
N 400 830 400 860 {}
N 400 860 600 860 {}
N 600 860 600 830 {}
N 500 860 500 930 {}
N 460 960 440 960 {lab=ib}
N 500 960 500 990 {lab=gnd}
N 500 990 500 1100 {lab=gnd}
N 600 680 1420 680 {lab=fo}
N 860 680 860 770 {lab=fo}
N 1040 680 1040 770 {lab=fo}
N 1240 680 1240 770 {lab=fo}
N 1420 680 1420 770 {lab=fo}
N 860 830 860 870 {lab=vint}
N 860 870 1040 870 {lab=vint}
N 1040 870 1040 830 {lab=vint}
N 1240 830 1240 870 {lab=vref}
N 1240 870 1420 870 {lab=vref}
N 1420 870 1420 830 {lab=vref}
N 820 800 800 800 {lab=fen}
N 1000 800 980 800 {lab=fenb}
N 1200 800 1180 800 {lab=hold}
N 1380 800 1360 800 {lab=holdb}
N -800 1330 -800 1220 {lab=vcc}
N -800 1710 -800 1800 {lab=gnd}
N -800 1360 -800 1330 {lab=vcc}
N -800 1680 -800 1710 {lab=gnd}
N -840 1360 -860 1360 {lab=pd}
N -860 1360 -860 1680 {lab=pd}
N -860 1680 -840 1680 {lab=pd}
N -800 1390 -800 1650 {lab=pdb}
N -800 1520 -740 1520 {lab=pdb}
N -1100 1380 -860 1380 {lab=pd}
N -460 1310 -460 1220 {lab=vcc}
N -460 1340 -460 1310 {lab=vcc}
N -460 1680 -460 1710 {lab=gnd}
N -260 1680 -260 1710 {lab=gnd}
N -460 1710 -460 1800 {lab=gnd}
N -260 1710 -260 1800 {lab=gnd}
N -500 1340 -520 1340 {lab=pd}
N -500 1480 -520 1480 {lab=pre}
N -500 1680 -520 1680 {lab=pd}
N -300 1680 -320 1680 {lab=pre}
N -460 1370 -460 1450 {}
N -460 1510 -460 1650 {lab=holdb}
N -460 1590 -260 1590 {lab=holdb}
N -260 1590 -260 1650 {lab=holdb}
N -260 1590 -200 1590 {lab=holdb}
N 0 1330 0 1220 {lab=vcc}
N 0 1710 0 1800 {lab=gnd}
N 0 1360 0 1330 {lab=vcc}
N 0 1680 0 1710 {lab=gnd}
N -40 1360 -60 1360 {lab=holdb}
N -60 1360 -60 1680 {lab=holdb}
N -60 1680 -40 1680 {lab=holdb}
N -60 1520 -80 1520 {lab=holdb}
N 0 1390 0 1650 {lab=hold}
N 0 1520 60 1520 {lab=hold}
N 340 1330 340 1220 {lab=vcc}
N 540 1330 540 1220 {lab=vcc}
N 340 1360 340 1330 {lab=vcc}
N 540 1360 540 1330 {lab=vcc}
N 340 1700 340 1730 {lab=gnd}
N 340 1730 340 1800 {lab=gnd}
N 300 1360 280 1360 {lab=fast}
N 500 1360 480 1360 {lab=holdb}
N 300 1560 280 1560 {lab=fast}
N 300 1700 280 1700 {lab=holdb}
N 340 1390 340 1530 {lab=fenb}
N 540 1390 540 1460 {lab=fenb}
N 540 1460 340 1460 {lab=fenb}
N 340 1590 340 1670 {}
N 540 1460 600 1460 {lab=fenb}
N 840 1330 840 1220 {lab=vcc}
N 840 1710 840 1800 {lab=gnd}
N 840 1360 840 1330 {lab=vcc}
N 840 1680 840 1710 {lab=gnd}
N 800 1360 780 1360 {lab=fenb}
N 780 1360 780 1680 {lab=fenb}
N 780 1680 800 1680 {lab=fenb}
N 780 1520 760 1520 {lab=fenb}
N 840 1390 840 1650 {lab=fen}
N 840 1520 900 1520 {lab=fen}
