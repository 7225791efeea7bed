kakora model_buf: the output buffer driven alone into the 100 ohm load, and a copy swept at DC, at the code that the trim search selects
.include $ROOT/spice/kakora_lane.spice
.include $ROOT/benches/model_lane.spice

* SUPPLIES
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}

* PHOTODIODE, 20 uA mean
iphoto 0 pd dc 20u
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

* LANE, the buffer's input driven from a source, the post-amplifier's output held at DC
xlane pd outp outn ctl_pd ctl_pre ctl_fast ctl_t0 ctl_t1 ctl_t2 vcc vddd 0
+ tia_p tia_n tia_p tia_n ch_p ch_n ch_p ch_n pa_p pa_n buf_ip buf_in model_lane
xdrive pa_p pa_n buf_ip buf_in dp dn model_drive
vdp dp 0 dc 0 ac 0.5
vdn dn 0 dc 0 ac 0.5 180

* LOAD, 100 ohm differential and the pads
rload outp outn 100
cloadp outp 0 100f
cloadn outn 0 100f

* LIMITING, a copy of the buffer swept at DC
* The offset loop would null a DC sweep of the lane's own buffer, so a copy takes the post-amplifier's output
* levels plus the swept difference, the lane buffer's mirror voltage and the same load
bsweepp sweep_p 0 v = v(pa_p) + v(swing) / 2
bsweepn sweep_n 0 v = v(pa_n) - v(swing) / 2
esweep sweep_ib 0 xlane.ib_buf 0 1
vswing swing 0 dc 0
xsweep sweep_p sweep_n sweep_outp sweep_outn sweep_ib vcc 0 kakora_buf
rsweep sweep_outp sweep_outn 100

* The operating point at the slow corners needs a path from every node to ground and a larger gmin
* with the integrating capacitor entered ten times too large, as in the stability bench
.options rshunt=1e12 gmin=1e-9
* KLU breaks .noise
.options sparse
.control
set wr_vecnames
set wr_singlescale
ac dec 40 1meg 100g
let gain = v(outp) - v(outn)
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata model_buf_ac.txt gain_re gain_im
noise v(outp, outn) vdp dec 40 5meg 40g
setplot previous
let onoise = onoise_spectrum
wrdata model_buf_noise.txt onoise
dc vswing -0.4 0.4 10m
let limit = v(sweep_outp) - v(sweep_outn)
wrdata model_buf_dc.txt limit
.endc
.end
