kakora tia: TIA transimpedance alone, with the photodiode at its input and the Cherry-Hooper stage as its load
* The lane at tt gives these: the bias block sends 214 uA, the offset loop returns the
* photodiode's 20 uA mean through inn, and the Cherry-Hooper stage's input is about 26 fF a side.

* SUPPLY, BIAS AND CONTROL, active with the precharge switch open
vcc vcc 0 {vdd}
iref vcc ib 214u
vpdb pdb 0 {vdd}
vpre pre 0 0

* PHOTODIODE, 20 uA mean with a unit AC current, and the loop's return
iphoto 0 pd dc 20u ac 1
cpd pd 0 19f
iloop 0 inj dc 20u

xtia pd inj outp outn ib pdb pre vcc 0 kakora_tia

* LOAD
cch_p outp 0 26f
cch_n outn 0 26f

.control
set wr_vecnames
set wr_singlescale
ac dec 100 1meg 100g
let zt = mag(v(outp) - v(outn))
wrdata tia.txt zt
.endc
.end
