kakora stab_heated: device temperatures and injection current of the closed loop with self-heating, and the TIA and Cherry-Hooper peaking, trim code 2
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
rt0 low ctl_t0 1k
rt1 high ctl_t1 1k
rt2 low ctl_t2 1k

* PHOTODIODE DC
.param iin=20u

* LEVEL SHIFTERS shared by the loop and the lane
xls_pd ctl_pd pd_h pdb_h vddd vcc 0 kakora_ls
xls_pre ctl_pre pre_h preb_h vddd vcc 0 kakora_ls
xls_slow ctl_slow slow_h slowb_h vddd vcc 0 kakora_ls
xls_t0 ctl_t0 t0_h t0b_h vddd vcc 0 kakora_ls
xls_t1 ctl_t1 t1_h t1b_h vddd vcc 0 kakora_ls
xls_t2 ctl_t2 t2_h t2b_h vddd vcc 0 kakora_ls

* NORMAL MODE LOOP, closed, for its device temperatures and its injection current
iphn 0 pdn dc {iin}
cpdn pdn 0 19f
xfn pdn injn outpn outnn ibn pd_h pdb_h pre_h t0_h t1_h t2_h vcc 0 kakora_front
xon outpn outnn retn slow_h slowb_h pre_h pd_h ibn vcc 0 kakora_ocl
vsn retn injn 0
rloadn outpn outnn 100
cloadpn outpn 0 100f
cloadnn outnn 0 100f

* CLOSED LANE for the TIA and Cherry-Hooper responses
iphoto 0 pd dc {iin} ac 1
cpd pd 0 19f
xlane pd outp outn ctl_pd ctl_pre ctl_slow ctl_t0 ctl_t1 ctl_t2 vcc vddd 0 kakora_lane
rload outp outn 100
cloadp outp 0 100f
cloadn outn 0 100f

.options rshunt=1e12 gmin=1e-9
.control
set wr_vecnames
set wr_singlescale
op
write heated_op.raw
ac dec 100 1meg 100g
let tia = mag(v(xlane.xfront.tia_p) - v(xlane.xfront.tia_n))
let ch = mag(v(xlane.xfront.ch_p) - v(xlane.xfront.ch_n)) / tia
wrdata tia.txt tia
wrdata ch.txt ch
.endc
.end
