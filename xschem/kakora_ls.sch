v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -200 -280 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -200 -260 0 0 {name=p3 lab=outb}
C {devices/iopin.sym} -200 -240 0 0 {name=p4 lab=vddd}
C {devices/iopin.sym} -200 -220 0 0 {name=p5 lab=vcc}
C {devices/iopin.sym} -200 -200 0 0 {name=p6 lab=gnd}
T {INPUT INVERTER, VDDD} 100 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=M1 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inv_1 size, drives one hv gate} 240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l1 lab=vddd}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l3 lab=inb}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l4 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M2 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inv_1 size} 240 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 170 0 1 {name=l5 lab=inb}
C {devices/lab_pin.sym} 180 200 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 220 230 0 1 {name=l7 lab=gnd}
C {devices/lab_pin.sym} 220 200 0 1 {name=l8 lab=gnd}
T {CROSS-COUPLED LATCH, VCC} 500 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=M3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak load, loses to M5 at ss_cold with 1.08 V gate drive} 640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l9 lab=vcc}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l10 lab=b}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l11 lab=a}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l12 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -100 0 0 {name=M4 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak load, loses to M6 at ss_cold} 1040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l13 lab=vcc}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l14 lab=a}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l15 lab=b}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l16 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=M5 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {6u: overpowers M3 with vddd gate, 1.1 ns at ss_cold} 640 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 170 0 1 {name=l17 lab=a}
C {devices/lab_pin.sym} 580 200 0 0 {name=l18 lab=in}
C {devices/lab_pin.sym} 620 230 0 1 {name=l19 lab=gnd}
C {devices/lab_pin.sym} 620 200 0 1 {name=l20 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=M6 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matches M5} 1040 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l21 lab=b}
C {devices/lab_pin.sym} 980 200 0 0 {name=l22 lab=inb}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l23 lab=gnd}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l24 lab=gnd}
T {OUTPUT INVERTERS, 100 fF EACH} 1300 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -100 0 0 {name=M7 l=0.4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {0.6 ns rise into 100 fF at ss_cold} 1440 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l25 lab=vcc}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l26 lab=a}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l27 lab=out}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l28 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=M8 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {0.6 ns fall into 100 fF} 1440 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l29 lab=out}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l30 lab=a}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l31 lab=gnd}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l32 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -100 0 0 {name=M9 l=0.4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {same as M7} 1840 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l33 lab=vcc}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l34 lab=b}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l35 lab=outb}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l36 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 200 0 0 {name=M10 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {same as M8} 1840 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l37 lab=outb}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l38 lab=b}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l39 lab=gnd}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l40 lab=gnd}
T {WIRE LOADS} 2100 -200 0 0 0.3 0.3 {}
C {devices/capa.sym} 2200 0 0 0 {name=C1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
T {wire load estimate} 2220 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l41 lab=in}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l42 lab=gnd}
C {devices/capa.sym} 2400 0 0 0 {name=C2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
T {wire load estimate} 2420 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l43 lab=out}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l44 lab=gnd}
C {devices/capa.sym} 2600 0 0 0 {name=C3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
T {wire load estimate} 2620 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2600 -30 0 0 {name=l45 lab=outb}
C {devices/lab_pin.sym} 2600 30 0 0 {name=l46 lab=gnd}
