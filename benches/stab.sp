kakora stab: offset loop gain in both modes, TIA and Cherry-Hooper peaking, trim code 2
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

* PHOTODIODE DC, shared by the three copies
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

* CLOSED LANE for the TIA and Cherry-Hooper responses
iphoto 0 pd dc {iin} ac 1
cpd pd 0 19f
xlane pd outp outn ctl_pd ctl_pre ctl_slow ctl_t0 ctl_t1 ctl_t2 vcc vddd 0 kakora_lane
rload outp outn 100
cloadp outp 0 100f
cloadn outn 0 100f

* The operating point at ss_cold fails to converge without a path from every node to ground and a
* larger gmin; 1 Tohm and 1 nS move neither crossover nor phase margin
.options rshunt=1e12 gmin=1e-9
.control
set wr_vecnames
set wr_singlescale
ac dec 40 1 100meg
let tn = -i(vbn)
let tf = -i(vbf)
let tndb = db(tn)
let tfdb = db(tf)
let tnph = 180 / pi * cph(tn)
let tfph = 180 / pi * cph(tf)
meas ac loop_fc_hz when tndb=0 fall=1
meas ac loop_fc_fast_hz when tfdb=0 fall=1
meas ac phase_normal find tnph at=loop_fc_hz
meas ac phase_fast find tfph at=loop_fc_fast_hz
meas ac loop_gain_10hz_db find tndb at=10
meas ac loop_gain_fast_10hz_db find tfdb at=10
let loop_pm_deg = 180 + phase_normal
let loop_pm_fast_deg = 180 + phase_fast
let loop_fc_khz = loop_fc_hz / 1e3
let loop_fc_fast_mhz = loop_fc_fast_hz / 1e6
print loop_pm_deg loop_pm_fast_deg loop_fc_khz loop_fc_fast_mhz
ac dec 100 1meg 100g
let tia = mag(v(xlane.xfront.tia_p) - v(xlane.xfront.tia_n))
let ch = mag(v(xlane.xfront.ch_p) - v(xlane.xfront.ch_n)) / tia
wrdata tia.txt tia
wrdata ch.txt ch
.endc
.end
