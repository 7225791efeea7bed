kakora ch: Cherry-Hooper gain alone, driven like the TIA's followers and loaded like the post-amplifier
* The lane at tt gives these: the TIA outputs sit 1.15 V below vcc, the bias block sends
* 107 uA, and the post-amplifier's input is about 24 fF a side. The followers' output
* impedance is about 20 ohm.

* SUPPLY AND BIAS
vcc vcc 0 {vdd}
iref vcc ib 107u

* DRIVE, a unit differential AC signal
vinp drivep 0 dc {vdd - 1.15} ac 0.5
vinn driven 0 dc {vdd - 1.15} ac 0.5 180
rsp drivep inp 20
rsn driven inn 20

xch inp inn outp outn ib vcc 0 kakora_ch

* LOAD
cpa_p outp 0 24f
cpa_n outn 0 24f

.control
set wr_vecnames
set wr_singlescale
ac dec 100 1meg 100g
let ch = mag(v(outp) - v(outn)) / mag(v(inp) - v(inn))
wrdata ch.txt ch
.endc
.end
