kakora start: bias settling after a 1 us supply ramp with pd low, then bias wake-up from a pd release with the supply steady
.include $ROOT/spice/kakora_lane.spice

* SUPPLIES, ramped together
vcc vcc 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})

* PHOTODIODE
iphoto 0 pd dc 20u
cpd pd 0 19f

* CONTROL, static levels through the driver's resistance
* pd is low through the ramp and its settling, high from 1.6 us and released at 2 us.
vlow low 0 0
vpd pd_src 0 pwl(0 0 1.6u 0 1.60005u {vddd} 2u {vddd} 2.00005u 0)
rpd pd_src ctl_pd 1k
rpre low ctl_pre 1k
rfast low ctl_fast 1k
rt0 low ctl_t0 1k
rt1 vddd ctl_t1 1k
rt2 low ctl_t2 1k

xlane pd outp outn ctl_pd ctl_pre ctl_fast ctl_t0 ctl_t1 ctl_t2 vcc vddd 0 kakora_lane

* LOAD, 100 ohm differential and the pads
rload outp outn 100
cloadp outp 0 100f
cloadn outn 0 100f

.options method=gear reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
tran 1n 2.5u
let icc = -i(vcc)
wrdata start.txt icc
.endc
.end
