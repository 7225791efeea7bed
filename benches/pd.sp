kakora pd: power-down current and device stress with the input DC held
.include $ROOT/spice/kakora_lane.spice

* SUPPLIES
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}

* PHOTODIODE
.param iin=20u
iphoto 0 pd dc {iin}
cpd pd 0 19f

* CONTROL, static levels through the driver's resistance
vlow low 0 0
vhigh high 0 {vddd}
rpd high ctl_pd 1k
rpre low ctl_pre 1k
rfast low ctl_fast 1k
rt0 low ctl_t0 1k
rt1 high ctl_t1 1k
rt2 low ctl_t2 1k

xlane pd outp outn ctl_pd ctl_pre ctl_fast ctl_t0 ctl_t1 ctl_t2 vcc vddd 0 kakora_lane

* LOAD, 100 ohm differential and the pads
rload outp outn 100
cloadp outp 0 100f
cloadn outn 0 100f

* With every device off the operating point needs a path from every node to ground. The 1 Tohm
* shunts draw a few nanoamperes from vcc at most, which the supply current includes.
.options rshunt=1e12
.options method=gear reltol=1e-4
* SAVED NODES, the judged device terminals and what is measured
.include $ROOT/build/benches/pd_save.inc
.save v(pd) v(vcc) i(vcc) i(vddd) i(vhigh) i(vlow)

.control
* SUPPLY CURRENT
* What the supplies and the control drivers deliver. The photocurrent comes from its own source, so
* it can only lower this sum, and only where it returns into a supply. The run is repeated in the dark
* and the larger figure is kept, so a returned photocurrent can't hide leakage.
tran 100p 200n
let delivered = -(i(vcc) + i(vddd) + i(vhigh) + i(vlow))
meas tran ilit avg delivered from=100n to=200n
write pd.raw

alter iphoto dc = 0
tran 100p 200n
let dark = -(i(vcc) + i(vddd) + i(vhigh) + i(vlow))
meas tran idark avg dark from=100n to=200n
let lit_ua = tran1.ilit * 1e6
let dark_ua = idark * 1e6
let returned_ua = dark_ua - lit_ua
let icc_ua = (lit_ua + dark_ua + abs(lit_ua - dark_ua)) / 2
print icc_ua lit_ua dark_ua returned_ua
.endc
.end
