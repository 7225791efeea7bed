kakora pd: power-down current and device stress with 20 uA held at the input
.include $ROOT/spice/kakora_lane.spice

* SUPPLIES
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}

* PHOTODIODE
iphoto 0 pd dc 20u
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

* The supply current is all that enters the lane from the bench, photocurrent included, because the
* photocurrent returns to vcc and would otherwise be subtracted. ngspice ties every node named gnd to
* ground, so the lane's ground pin can't be measured apart.
vin pd lane_in 0
xlane lane_in outp outn ctl_pd ctl_pre ctl_fast ctl_t0 ctl_t1 ctl_t2 vcc vddd 0 kakora_lane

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
.save v(pd) v(vcc) i(vin) i(vcc) i(vddd) i(vhigh) i(vlow)

.control
tran 100p 200n
let iin = i(vin) - i(vcc) - i(vddd) - i(vhigh) - i(vlow)
meas tran ilane avg iin from=100n to=200n
meas tran inpin avg v(pd) from=100n to=200n
meas tran vccv avg v(vcc) from=100n to=200n
let icc_ua = ilane * 1e6
let in_below_vcc_v = vccv - inpin
print icc_ua in_below_vcc_v
write pd.raw
.endc
.end
