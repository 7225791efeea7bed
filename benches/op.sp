kakora op: active power and the signal path's DC collector-base voltages with a 20 uA input, from a transient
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
rpd low ctl_pd 1k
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

.options method=gear reltol=1e-4
* SAVED NODES, the signal path's HBT terminals and the supplies
.include $ROOT/build/benches/op_save.inc
.save v(vcc) v(vddd) i(vcc) i(vddd)

.control
tran 100p 40n
meas tran icc avg i(vcc) from=20n to=40n
meas tran iddd avg i(vddd) from=20n to=40n
meas tran vccv avg v(vcc) from=20n to=40n
meas tran vdddv avg v(vddd) from=20n to=40n
let power_mw = -(icc * vccv + iddd * vdddv) * 1e3
let icc_ma = -icc * 1e3
print power_mw icc_ma
write op.raw
.endc
.end
