kakora model_chain: the lane's transimpedance and .noise, and the TIA's at its output, at the code that the trim search selects
.include $ROOT/spice/kakora_lane.spice

* SUPPLIES
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}

* PHOTODIODE, 20 uA mean with a unit AC current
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

* LANE
* The TIA's run is the whole lane probed at the TIA's output, where its real load sits
xlane pd outp outn ctl_pd ctl_pre ctl_fast ctl_t0 ctl_t1 ctl_t2 vcc vddd 0 kakora_lane

* LOAD, 100 ohm differential and the pads
rload outp outn 100
cloadp outp 0 100f
cloadn outn 0 100f

* The operating point at the slow corners needs a path from every node to ground and a larger gmin
* with the integrating capacitor entered ten times too large, as in the stability bench
.options rshunt=1e12 gmin=1e-9
* KLU breaks .noise
.options sparse
.control
set wr_vecnames
set wr_singlescale
ac dec 40 1meg 100g
let chain = v(outp) - v(outn)
let tia = v(xlane.xfront.tia_p) - v(xlane.xfront.tia_n)
let chain_re = real(chain)
let chain_im = imag(chain)
let tia_re = real(tia)
let tia_im = imag(tia)
wrdata model_chain_ac.txt chain_re chain_im tia_re tia_im
noise v(outp, outn) iphoto dec 40 5meg 40g
setplot previous
let onoise = onoise_spectrum
wrdata model_chain_noise.txt onoise
noise v(xlane.xfront.tia_p, xlane.xfront.tia_n) iphoto dec 40 5meg 40g
setplot previous
let onoise = onoise_spectrum
wrdata model_tia_noise.txt onoise
.endc
.end
