kakora model_eye: the transistor eye that the model is held against, 25 Gb/s PRBS-7, 40 uA pp, at the code that the trim search selects
.include $ROOT/spice/kakora_lane.spice

* SUPPLIES
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}

* PHOTODIODE
* Starts at the pattern mean (20.16 uA), so the operating point settles the loop for it
.include $ROOT/build/benches/prbs7.inc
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

.options method=gear reltol=1e-4
* The operating point at the slow corners needs a path from every node to ground and a larger gmin
* with the integrating capacitor entered ten times too large, as in the stability bench
.options rshunt=1e12 gmin=1e-9
.save v(outp) v(outn)

.control
set wr_vecnames
set wr_singlescale
* One warm-up period and one measured, at a 2 ps step: the eye at tt came within 0.3 mV of the eye
* bench's two periods at 1 ps, in a third of the time
tran 2p 10.16n
let vdiff = v(outp) - v(outn)
wrdata model_eye.txt vdiff
.endc
.end
