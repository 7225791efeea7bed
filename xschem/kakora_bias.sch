v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {START-UP} -560 -660 0 0 0.35 0.35 {}
T {PTAT CORE} -60 -660 0 0 0.35 0.35 {}
T {BOOST WHILE PRE} 620 -660 0 0 0.35 0.35 {}
T {OUTPUT MIRRORS} -560 290 0 0 0.35 0.35 {}
C {devices/ipin.sym} -700 100 0 0 {name=p1 lab=pd}
C {devices/ipin.sym} -700 140 0 0 {name=p2 lab=pdb}
C {devices/ipin.sym} -700 180 0 0 {name=p3 lab=pre}
C {devices/opin.sym} -280 860 0 0 {name=p4 lab=ib_tia}
C {devices/opin.sym} -20 860 0 0 {name=p5 lab=ib_ch}
C {devices/opin.sym} 240 860 0 0 {name=p6 lab=ib_pa}
C {devices/opin.sym} 540 860 0 0 {name=p7 lab=ib_buf}
C {devices/opin.sym} 840 860 0 0 {name=p8 lab=ib_ocl}
C {devices/iopin.sym} -720 -600 0 1 {name=p9 lab=vcc}
C {devices/iopin.sym} -720 240 0 1 {name=p10 lab=gnd}
C {devices/lab_pin.sym} -720 340 0 0 {name=l1 lab=vcc}
C {devices/lab_pin.sym} -640 100 0 1 {name=l2 lab=pd}
C {devices/lab_pin.sym} -640 140 0 1 {name=l3 lab=pdb}
C {devices/lab_pin.sym} -640 180 0 1 {name=l4 lab=pre}
C {sg13g2_pr/sg13_hv_pmos.sym} -560 -460 0 0 {name=MPS l=1u w=4.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {quarter copy of
the core current} -660 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -560 -140 0 0 {name=MNL l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {weak sink, start-up
stops above a fifth
of the core current} -690 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -360 -460 0 0 {name=MSTEN l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {opens the start-up
path in power-down} -320 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -360 -300 0 0 {name=MST l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {start-up device, fires
while the core is off} -320 -240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -600 -460 0 0 {name=l5 lab=pg}
C {devices/lab_pin.sym} -600 -140 0 0 {name=l6 lab=vcc}
C {devices/lab_pin.sym} -400 -460 0 0 {name=l7 lab=pd}
C {devices/lab_pin.sym} -340 -300 0 1 {name=l8 lab=vcc}
C {devices/lab_wire.sym} -540 -220 3 0 {name=l9 lab=sx}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -460 0 1 {name=MPB l=1u w=18u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1:1 into Q1} -120 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -460 0 0 {name=MPA l=1u w=18u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {core diode,
VSG about 1.2 V} 330 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -300 0 0 {name=MCAS l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode and power-down switch,
holds Q2 VCE below 1.6 V} 380 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 240 -300 0 0 {name=l10 lab=pdb}
C {devices/lab_pin.sym} 300 -300 0 1 {name=l11 lab=gnd}
C {devices/lab_wire.sym} 150 -460 0 0 {name=l12 lab=pg}
C {sg13g2_pr/npn13G2.sym} 20 0 0 1 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
T {unit emitter, 100 uA} -150 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 280 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
T {8 emitters,
ln 8 delta-VBE} 330 30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 0 0 1 {name=l13 lab=gnd}
C {devices/lab_wire.sym} 0 -150 3 0 {name=l14 lab=vb}
C {devices/lab_wire.sym} 300 -100 3 0 {name=l15 lab=c2}
C {sg13g2_pr/rsil.sym} 300 100 0 0 {name=R1 w=1e-6 l=75e-6 model=rsil body=gnd spiceprefix=X b=0 m=1 value=""}
T {about 540 ohm on rsil, the
loads' own type, so gm R
holds over temperature
and corner} 110 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 130 -160 0 0 {name=MCL l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {clamps Q2 collector-base near
one threshold while the mirror
gates discharge at wake-up,
off at 0.55 V} 100 -90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 150 -160 0 1 {name=l16 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -460 0 1 {name=MPU l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror gates
to vcc} 540 -410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 -460 0 1 {name=l17 lab=pdb}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -160 0 0 {name=MNVB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {base clamp,
minimum size} -300 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -240 -160 0 0 {name=l18 lab=pd}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -140 0 0 {name=MNC2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {keeps Q2 collector-base
voltage at zero} 470 -90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 -140 0 0 {name=l19 lab=pd}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -460 0 0 {name=MPI l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {inverter} 660 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -260 0 0 {name=MNI l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {inverter} 660 -200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -360 0 0 {name=l20 lab=pre}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -460 0 0 {name=MBSW l=0.4u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
T {shared boost switch,
0.3 mA at 10 mV} 940 -410 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 800 -380 0 0 {name=l21 lab=preb}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -300 0 1 {name=MBOFF l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {ties the boost line to pg while pre
is low, so no node floats at DC} 940 -230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1080 -350 0 1 {name=l22 lab=pg}
C {devices/lab_pin.sym} 1140 -300 0 1 {name=l23 lab=pre}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l24 lab=vcc}
C {devices/lab_wire.sym} 1000 -250 0 0 {name=l25 lab=bst}
T {No boost leg for the TIA, whose tail must run at its own
current while pre sets CB (else CB is precharged 0.2 V low),
nor for the Cherry-Hooper stage, whose doubled drops while
the TIA is still unbalanced put the PA input 1.2 V below
its collector, nor for the post-amplifier and buffer, which
then switched ahead of the stage feeding them} 780 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -480 460 0 0 {name=MO1 l=1u w=36u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2:1, 200 uA: the TIA's
long sinks charge in
step with the Cherry-
Hooper stage's} -450 512 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -520 460 0 0 {name=l26 lab=pg}
C {sg13g2_pr/sg13_hv_nmos.sym} -480 640 0 0 {name=MNO1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {output clamp} -550 665 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -520 640 0 0 {name=l27 lab=pd}
C {devices/lab_pin.sym} -460 690 0 1 {name=l28 lab=gnd}
C {devices/capa.sym} -370 770 0 0 {name=C1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
T {wire load estimate} -440 815 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -370 800 0 1 {name=l29 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} -220 460 0 0 {name=MO2 l=1u w=18u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1:1, 100 uA} -190 512 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -260 460 0 0 {name=l30 lab=pg}
C {sg13g2_pr/sg13_hv_nmos.sym} -220 640 0 0 {name=MNO2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {output clamp} -290 665 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -260 640 0 0 {name=l31 lab=pd}
C {devices/lab_pin.sym} -200 690 0 1 {name=l32 lab=gnd}
C {devices/capa.sym} -110 770 0 0 {name=C2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
T {wire load estimate} -180 815 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -110 800 0 1 {name=l33 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 460 0 0 {name=MO3 l=1u w=18u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1:1, 100 uA} 70 512 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 460 0 0 {name=l34 lab=pg}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 640 0 0 {name=MNO3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {output clamp} -30 665 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 640 0 0 {name=l35 lab=pd}
C {devices/lab_pin.sym} 60 690 0 1 {name=l36 lab=gnd}
C {devices/capa.sym} 150 770 0 0 {name=C3 m=1 value=20f footprint=1206 device="ceramic capacitor"}
T {wire load estimate} 80 815 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 150 800 0 1 {name=l37 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 460 0 0 {name=MO4 l=1u w=18u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1:1, 100 uA} 370 512 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 460 0 0 {name=l41 lab=pg}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 640 0 0 {name=MNO4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {output clamp} 270 665 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 640 0 0 {name=l42 lab=pd}
C {devices/lab_pin.sym} 360 690 0 1 {name=l43 lab=gnd}
C {devices/capa.sym} 450 770 0 0 {name=C4 m=1 value=20f footprint=1206 device="ceramic capacitor"}
T {wire load estimate} 380 815 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 450 800 0 1 {name=l44 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 460 0 0 {name=MO5 l=1u w=18u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1:1, 100 uA} 670 512 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 460 0 0 {name=l48 lab=pg}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 640 0 0 {name=MNO5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {output clamp} 570 665 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 640 0 0 {name=l49 lab=pd}
C {devices/lab_pin.sym} 660 690 0 1 {name=l50 lab=gnd}
C {devices/capa.sym} 750 770 0 0 {name=C5 m=1 value=20f footprint=1206 device="ceramic capacitor"}
T {wire load estimate} 680 815 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 750 800 0 1 {name=l51 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 460 0 0 {name=MB5 l=1u w=18u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1:1, doubles the
output while pre
is high} 830 505 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 760 460 0 0 {name=l52 lab=pg}
C {devices/lab_pin.sym} 820 410 0 1 {name=l53 lab=bst}
C {devices/lab_pin.sym} 820 460 0 1 {name=l54 lab=vcc}
N -720 -600 1140 -600 {lab=vcc}
N -720 240 1140 240 {lab=gnd}
N -720 340 1140 340 {lab=vcc}
N -700 100 -640 100 {lab=pd}
N -700 140 -640 140 {lab=pdb}
N -700 180 -640 180 {lab=pre}
N -540 -490 -540 -600 {lab=vcc}
N -340 -490 -340 -600 {lab=vcc}
N -540 -110 -540 240 {lab=gnd}
N -540 -460 -540 -490 {lab=vcc}
N -340 -460 -340 -490 {lab=vcc}
N -540 -140 -540 -110 {lab=gnd}
N -580 -460 -600 -460 {lab=pg}
N -580 -140 -600 -140 {lab=vcc}
N -380 -460 -400 -460 {lab=pd}
N -540 -430 -540 -170 {lab=sx}
N -540 -300 -380 -300 {lab=sx}
N -340 -430 -340 -330 {}
N -340 -270 -340 -250 {lab=vb}
N -340 -250 0 -250 {lab=vb}
N 300 -490 300 -600 {lab=vcc}
N 0 -490 0 -600 {lab=vcc}
N 300 -460 300 -490 {lab=vcc}
N 0 -460 0 -490 {lab=vcc}
N 40 -460 260 -460 {lab=pg}
N 300 -400 220 -400 {lab=pg}
N 220 -400 220 -460 {lab=pg}
N 260 -300 240 -300 {lab=pdb}
N 300 -430 300 -330 {lab=pg}
N 0 0 0 30 {lab=gnd}
N 0 30 0 240 {lab=gnd}
N 300 0 380 0 {lab=gnd}
N 40 0 260 0 {lab=vb}
N 0 -60 80 -60 {lab=vb}
N 80 -60 80 0 {lab=vb}
N 0 -430 0 -30 {lab=vb}
N 300 -270 300 -30 {lab=c2}
N 300 30 300 70 {}
N 300 130 300 240 {lab=gnd}
N 300 -230 90 -230 {lab=c2}
N 90 -230 90 -160 {lab=c2}
N 90 -160 110 -160 {lab=c2}
N 150 -230 150 -190 {lab=c2}
N 150 -130 150 -100 {lab=vb}
N 150 -100 0 -100 {lab=vb}
N 520 -490 520 -600 {lab=vcc}
N 520 -460 520 -490 {lab=vcc}
N 560 -460 580 -460 {lab=pdb}
N 520 -430 520 -380 {lab=pg}
N 520 -380 300 -380 {lab=pg}
N -180 -250 -180 -190 {lab=vb}
N -180 -130 -180 240 {lab=gnd}
N -180 -160 -180 -130 {lab=gnd}
N -220 -160 -240 -160 {lab=pd}
N 300 -200 440 -200 {lab=c2}
N 440 -200 440 -170 {lab=c2}
N 440 -110 440 240 {lab=gnd}
N 440 -140 440 -110 {lab=gnd}
N 400 -140 380 -140 {lab=pd}
N 720 -490 720 -600 {lab=vcc}
N 720 -230 720 240 {lab=gnd}
N 720 -460 720 -490 {lab=vcc}
N 720 -260 720 -230 {lab=gnd}
N 680 -460 660 -460 {lab=pre}
N 660 -460 660 -260 {lab=pre}
N 660 -260 680 -260 {lab=pre}
N 660 -360 620 -360 {lab=pre}
N 720 -430 720 -290 {lab=preb}
N 920 -490 920 -600 {lab=vcc}
N 920 -460 920 -490 {lab=vcc}
N 720 -380 860 -380 {lab=preb}
N 860 -380 860 -460 {lab=preb}
N 860 -460 880 -460 {lab=preb}
N 1080 -330 1080 -350 {lab=pg}
N 1120 -300 1140 -300 {lab=pre}
N 920 -430 920 -250 {lab=bst}
N 920 -250 1080 -250 {lab=bst}
N 1080 -250 1080 -270 {lab=bst}
N -460 430 -460 340 {lab=vcc}
N -460 460 -460 430 {lab=vcc}
N -500 460 -520 460 {lab=pg}
N -460 640 -460 670 {lab=gnd}
N -500 640 -520 640 {lab=pd}
N -460 490 -460 610 {lab=ib_tia}
N -460 670 -460 690 {lab=gnd}
N -460 560 -300 560 {lab=ib_tia}
N -300 560 -300 860 {lab=ib_tia}
N -300 740 -370 740 {lab=ib_tia}
N -300 860 -280 860 {lab=ib_tia}
N -200 430 -200 340 {lab=vcc}
N -200 460 -200 430 {lab=vcc}
N -240 460 -260 460 {lab=pg}
N -200 640 -200 670 {lab=gnd}
N -240 640 -260 640 {lab=pd}
N -200 490 -200 610 {lab=ib_ch}
N -200 670 -200 690 {lab=gnd}
N -200 560 -40 560 {lab=ib_ch}
N -40 560 -40 860 {lab=ib_ch}
N -40 740 -110 740 {lab=ib_ch}
N -40 860 -20 860 {lab=ib_ch}
N 60 430 60 340 {lab=vcc}
N 60 460 60 430 {lab=vcc}
N 20 460 0 460 {lab=pg}
N 60 640 60 670 {lab=gnd}
N 20 640 0 640 {lab=pd}
N 60 490 60 610 {lab=ib_pa}
N 60 670 60 690 {lab=gnd}
N 60 560 220 560 {lab=ib_pa}
N 220 560 220 860 {lab=ib_pa}
N 220 740 150 740 {lab=ib_pa}
N 220 860 240 860 {lab=ib_pa}
N 360 430 360 340 {lab=vcc}
N 360 460 360 430 {lab=vcc}
N 320 460 300 460 {lab=pg}
N 360 640 360 670 {lab=gnd}
N 320 640 300 640 {lab=pd}
N 360 490 360 610 {lab=ib_buf}
N 360 670 360 690 {lab=gnd}
N 360 560 520 560 {lab=ib_buf}
N 520 560 520 860 {lab=ib_buf}
N 520 740 450 740 {lab=ib_buf}
N 520 860 540 860 {lab=ib_buf}
N 660 430 660 340 {lab=vcc}
N 660 460 660 430 {lab=vcc}
N 620 460 600 460 {lab=pg}
N 660 640 660 670 {lab=gnd}
N 620 640 600 640 {lab=pd}
N 660 490 660 610 {lab=ib_ocl}
N 660 670 660 690 {lab=gnd}
N 660 560 820 560 {lab=ib_ocl}
N 820 490 820 860 {lab=ib_ocl}
N 820 740 750 740 {lab=ib_ocl}
N 820 860 840 860 {lab=ib_ocl}
N 780 460 760 460 {lab=pg}
N 820 430 820 410 {lab=bst}
T {PA AND BUFFER HOLD} 960 380 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 460 0 0 {name=MPP l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak pull-up, about 1 uA} 1040 505 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 460 0 0 {name=l60 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 640 0 0 {name=MSP l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {senses ib_ch; hp falls once
the Cherry-Hooper bias is up} 1040 680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 640 0 0 {name=l61 lab=ib_ch}
C {devices/lab_pin.sym} 1020 670 0 1 {name=l62 lab=gnd}
C {devices/lab_wire.sym} 1020 560 0 0 {name=l63 lab=hp}
N 1020 430 1020 340 {lab=vcc}
N 1020 460 1020 430 {lab=vcc}
N 1020 490 1020 610 {lab=hp}
N 1020 640 1020 670 {lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 640 0 0 {name=MNO3B l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds the PA off while hp is high} 80 700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 160 640 0 0 {name=l64 lab=hp}
C {devices/lab_pin.sym} 200 670 0 1 {name=l65 lab=gnd}
N 200 610 200 560 {lab=ib_pa}
N 200 640 200 670 {lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 640 0 0 {name=MNO4B l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds the buffer off
while hp is high} 380 700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 460 640 0 0 {name=l66 lab=hp}
C {devices/lab_pin.sym} 500 670 0 1 {name=l67 lab=gnd}
N 500 610 500 560 {lab=ib_buf}
N 500 640 500 670 {lab=gnd}
