kakora eye: 25 Gb/s PRBS-7, 40 uA pp, at the code that the trim search selects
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
* At ss_cold the first operating point iteration met a singular matrix on a node of the TIA's loads
* before gmin stepping solved it. 1 Tohm from every node to ground gives each node a path from the start.
.options rshunt=1e12
* SAVED NODES, the judged device terminals and what is measured
.include $ROOT/build/benches/eye_save.inc
.save v(pd) v(vcc) v(outp) v(outn)

.control
set wr_vecnames
set wr_singlescale
tran 1p 15.24n
let vdiff = v(outp) - v(outn)
wrdata eye.txt vdiff
write eye.raw
.endc
.end
