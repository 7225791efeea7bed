kakora psrr: supply ripple referred to the input, at the code that the trim search selects
.include $ROOT/spice/kakora_lane.spice

* SUPPLIES
vcc vcc 0 dc {vdd} ac 0
vddd vddd 0 {vddd}

* PHOTODIODE, 20 uA mean
iphoto 0 pd dc 20u ac 1
cpd pd 0 19f

* CONTROL, static levels through the driver's resistance
.param code=2
vlow low 0 0
vt0 lt0 0 {vddd * (code - 2 * floor(code / 2))}
vt1 lt1 0 {vddd * (floor(code / 2) - 2 * floor(code / 4))}
vt2 lt2 0 {vddd * floor(code / 4)}
rpd low ctl_pd 1k
rpre low ctl_pre 1k
rfast low ctl_fast 1k
rt0 lt0 ctl_t0 1k
rt1 lt1 ctl_t1 1k
rt2 lt2 ctl_t2 1k

xlane pd outp outn ctl_pd ctl_pre ctl_fast ctl_t0 ctl_t1 ctl_t2 vcc vddd 0 kakora_lane

* LOAD, 100 ohm differential and the pads
rload outp outn 100
cloadp outp 0 100f
cloadn outn 0 100f

.control
set wr_vecnames
set wr_singlescale

* MIDBAND TRANSIMPEDANCE, unit current at the input
ac dec 50 10meg 10g
let zt = mag(v(outp) - v(outn))
meas ac zt_500m find zt at=500meg
let zt_ohm = zt_500m
print zt_ohm

* RIPPLE, 10 mV on vcc and none at the input
* Below npn13G2's thermal pole (about 30 MHz) the .ac reads the ripple low: at 10 MHz a transient gave
* 1.47 times this figure. The largest amplitudes lie far above it.
alter iphoto acmag = 0
alter vcc acmag = 0.01
ac dec 50 10meg 10g
let vout = mag(v(outp) - v(outn))
let referred = 1e6 * vout / ac1.zt_ohm
wrdata psrr.txt vout referred
meas ac in_ua max referred from=10meg to=10g

* The frequency of the largest amplitude: every other point is set to zero
let peak = real(frequency) * (referred ge 0.999999 * in_ua)
meas ac peak_hz max peak from=10meg to=10g
let peak_mhz = peak_hz / 1e6
let out_mv = in_ua * ac1.zt_ohm / 1e3
print peak_mhz out_mv
.endc
.end
