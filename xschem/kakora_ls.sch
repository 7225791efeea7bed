v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {INPUT INVERTER, VDDD} -560 -410 0 0 0.35 0.35 {}
T {CROSS-COUPLED LATCH, VCC} -60 -410 0 0 0.35 0.35 {}
T {OUTPUT INVERTERS, 100 fF EACH} 340 -410 0 0 0.35 0.35 {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} 720 -110 0 0 {name=p2 lab=out}
C {devices/opin.sym} 720 200 0 0 {name=p3 lab=outb}
C {devices/iopin.sym} -620 -300 0 1 {name=p4 lab=vddd}
C {devices/iopin.sym} -620 -360 0 1 {name=p5 lab=vcc}
C {devices/iopin.sym} -620 360 0 1 {name=p6 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -140 0 0 {name=M1 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inv_1 size, drives
one hv gate} -230 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 140 0 0 {name=M2 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inv_1 size} -230 130 0 0 0.2 0.2 {}
C {devices/capa.sym} -520 60 0 0 {name=C1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -520 90 0 1 {name=l1 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -200 0 1 {name=M3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak load, loses to M5 at ss_cold
with 1.08 V gate drive} -240 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -200 0 0 {name=M4 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak load, loses
to M6 at ss_cold} 260 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 200 0 0 {name=M5 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {6u: overpowers M3 with vddd
gate, 1.1 ns at ss_cold} 20 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 200 0 0 {name=M6 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matches M5} 260 255 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 0 60 3 0 {name=l2 lab=a}
C {devices/lab_wire.sym} 240 60 3 0 {name=l3 lab=b}
C {devices/lab_wire.sym} -200 0 0 0 {name=l4 lab=inb}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=M7 l=0.4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {0.6 ns rise into 100 fF at ss_cold} 450 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -20 0 0 {name=M8 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {0.6 ns fall into 100 fF} 470 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 140 0 0 {name=M9 l=0.4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {same as M7} 470 85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 270 0 0 {name=M10 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {same as M8} 440 320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 30 0 1 {name=l5 lab=gnd}
C {devices/lab_pin.sym} 420 90 0 1 {name=l6 lab=vcc}
C {devices/capa.sym} 620 -50 0 0 {name=C2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 620 -20 0 1 {name=l7 lab=gnd}
C {devices/capa.sym} 620 260 0 0 {name=C3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 620 290 0 1 {name=l8 lab=gnd}
T {wire load estimate} -590 110 0 0 0.2 0.2 {}
T {wire load estimate} 560 10 0 0 0.2 0.2 {}
T {wire load estimate} 560 320 0 0 0.2 0.2 {}
N -620 -360 700 -360 {lab=vcc}
N -620 -300 -300 -300 {lab=vddd}
N -620 360 700 360 {lab=gnd}
N -300 -170 -300 -300 {lab=vddd}
N -340 -140 -380 -140 {lab=in}
N -380 -140 -380 140 {lab=in}
N -380 140 -340 140 {lab=in}
N -600 0 -380 0 {lab=in}
N -300 -110 -300 110 {lab=inb}
N -520 0 -520 30 {lab=in}
N 0 -170 0 170 {lab=a}
N 240 -170 240 170 {lab=b}
N 40 -200 80 -200 {lab=b}
N 80 -200 80 -100 {lab=b}
N 80 -100 240 -100 {lab=b}
N 200 -200 160 -200 {lab=a}
N 160 -200 160 -120 {lab=a}
N 160 -120 0 -120 {lab=a}
N -300 0 140 0 {lab=inb}
N 140 0 140 200 {lab=inb}
N 140 200 200 200 {lab=inb}
N -440 0 -440 280 {lab=in}
N -440 280 -80 280 {lab=in}
N -80 280 -80 200 {lab=in}
N -80 200 -40 200 {lab=in}
N 380 -200 360 -200 {lab=a}
N 360 -200 360 -20 {lab=a}
N 360 -20 380 -20 {lab=a}
N 380 140 360 140 {lab=b}
N 360 140 360 270 {lab=b}
N 360 270 380 270 {lab=b}
N 0 -60 360 -60 {lab=a}
N 240 140 360 140 {lab=b}
N 420 -170 420 -50 {lab=out}
N 420 170 420 240 {lab=outb}
N 420 -110 720 -110 {lab=out}
N 420 200 720 200 {lab=outb}
N 420 10 420 30 {lab=gnd}
N 420 110 420 90 {lab=vcc}
N 620 -110 620 -80 {lab=out}
N 620 200 620 230 {lab=outb}
N -300 -140 -300 -170 {lab=vddd}
N -300 140 -300 170 {lab=gnd}
N 0 -200 0 -230 {lab=vcc}
N 240 -200 240 -230 {lab=vcc}
N 0 200 0 230 {lab=gnd}
N 240 200 240 230 {lab=gnd}
N 420 -200 420 -230 {lab=vcc}
N 420 -20 420 10 {lab=gnd}
N 420 140 420 110 {lab=vcc}
N 420 270 420 300 {lab=gnd}
N 0 -230 0 -360 {lab=vcc}
N 240 -230 240 -360 {lab=vcc}
N 420 -230 420 -360 {lab=vcc}
N -300 170 -300 360 {lab=gnd}
N 0 230 0 360 {lab=gnd}
N 240 230 240 360 {lab=gnd}
N 420 300 420 360 {lab=gnd}
