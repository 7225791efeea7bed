kakora stab: offset loop gain in both modes with every npn13G2 isothermal at its heated temperature, trim code 2
.include $ROOT/spice/kakora_lane.spice

* SUPPLIES
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}

* CONTROL, static levels through the driver's resistance
vlow low 0 0
vhigh high 0 {vddd}
rpd low ctl_pd 1k
rpre low ctl_pre 1k
rslow low ctl_slow 1k
rfast high ctl_fast 1k
rt0 low ctl_t0 1k
rt1 high ctl_t1 1k
rt2 low ctl_t2 1k

* PHOTODIODE DC, shared by the two copies
.param iin=20u

* LEVEL SHIFTERS shared by the two open loops
xls_pd ctl_pd pd_h pdb_h vddd vcc 0 kakora_ls
xls_pre ctl_pre pre_h preb_h vddd vcc 0 kakora_ls
xls_slow ctl_slow slow_h slowb_h vddd vcc 0 kakora_ls
xls_fast ctl_fast fast_h fastb_h vddd vcc 0 kakora_ls
xls_t0 ctl_t0 t0_h t0b_h vddd vcc 0 kakora_ls
xls_t1 ctl_t1 t1_h t1b_h vddd vcc 0 kakora_ls
xls_t2 ctl_t2 t2_h t2b_h vddd vcc 0 kakora_ls

* NORMAL MODE LOOP, opened at inj
* The inductor closes the loop at DC, the capacitor holds the loop side at AC ground, and the
* test current enters the front end's side. The returned current is i(vbn).
iphn 0 pdn dc {iin}
cpdn pdn 0 19f
xfn pdn injn outpn outnn ibn pd_h pdb_h pre_h t0_h t1_h t2_h vcc 0 kakora_front
xon outpn outnn retn slow_h slowb_h pre_h pd_h ibn vcc 0 kakora_ocl
lbn retn injn 1g
cbn retn retnx 1
vbn retnx 0 0
itn 0 injn dc 0 ac 1
rloadn outpn outnn 100
cloadpn outpn 0 100f
cloadnn outnn 0 100f

* FAST MODE LOOP
iphf 0 pdf dc {iin}
cpdf pdf 0 19f
xff pdf injf outpf outnf ibf pd_h pdb_h pre_h t0_h t1_h t2_h vcc 0 kakora_front
xof outpf outnf retf fast_h fastb_h pre_h pd_h ibf vcc 0 kakora_ocl
lbf retf injf 1g
cbf retf retfx 1
vbf retfx 0 0
itf 0 injf dc 0 ac 1
rloadf outpf outnf 100
cloadpf outpf 0 100f
cloadnf outnf 0 100f

* The operating point at ss_cold fails to converge without a path from every node to ground and a
* larger gmin; 1 Tohm and 1 nS move neither crossover nor phase margin
.options rshunt=1e12 gmin=1e-9
.control
set wr_vecnames
set wr_singlescale
ac dec 40 1 100meg
let tn = -i(vbn)
let tf = -i(vbf)
let front = v(outpn) - v(outnn)
let tn_re = real(tn)
let tn_im = imag(tn)
let tf_re = real(tf)
let tf_im = imag(tf)
let front_re = real(front)
let front_im = imag(front)
wrdata loop.txt tn_re tn_im tf_re tf_im front_re front_im
.endc
.end
