kakora step: differential step response at each trim code, 2.5 V and 27 C at the corner's process
.include $ROOT/spice/kakora_lane.spice

* The trim search runs at nominal supply and temperature, so this .temp follows the corner's header and overrides it
.temp 27

* SUPPLIES
vcc vcc 0 2.5
vddd vddd 0 1.2

* PHOTODIODE
* A 2 uA step is a tenth of the 40 uA pp data's half swing, so every stage stays linear,
* and its 15 mV at the output still stands far above the simulator's tolerances
iphoto 0 pd pwl(0 20u 20p 20u 30p 22u)
cpd pd 0 19f

* CONTROL, static levels through the driver's resistance
.param code=0
vlow low 0 0
vt0 lt0 0 {1.2 * (code - 2 * floor(code / 2))}
vt1 lt1 0 {1.2 * (floor(code / 2) - 2 * floor(code / 4))}
vt2 lt2 0 {1.2 * floor(code / 4)}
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

.options method=gear reltol=1e-4 noinit
* At the slow corners, with the integrating capacitor entered ten times too large, the operating
* point went unsolved. 1 Tohm from every node and 1 nS gmin solve it and move no code's rise or
* overshoot at tt in the fourth decimal.
.options rshunt=1e12 gmin=1e-9
.save v(outp) v(outn) v(vcc) v(vddd) @iphoto[current]

* A 1 ps step reads the overshoot about 0.15 points higher than a 0.1 ps step does, which errs toward the gentler code
.control
set wr_vecnames
set wr_singlescale
foreach trim 0 1 2 3 4 5 6 7
  alterparam code = $trim
  reset
  tran 1p 400p
  let vdiff = v(outp) - v(outn)
  let iphoto = @iphoto[current]
  let vcc = v(vcc)
  let vddd = v(vddd)
  wrdata step_{$trim}.txt vdiff iphoto vcc vddd
  destroy all
end
.endc
.end
