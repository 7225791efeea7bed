trim test: first-order step whose time constant is 10 ps at code 5 and 5 ps longer for each code away
.temp 27

* SUPPLIES
vcc vcc 0 2.5
vddd vddd 0 1.2

* INPUT, 2 mV for the 2 uA step
iphoto 0 in pwl(0 20u 20p 20u 30p 22u)
rin in 0 1k

* RC LOW-PASS
.param code=0
edrive drive 0 in 0 1
rs drive out {100 + 50 * abs(code - 5)}
cs out 0 100f

.options method=gear noinit
.save v(out) v(vcc) v(vddd) @iphoto[current]

.control
set wr_vecnames
set wr_singlescale
foreach trim 0 1 2 3 4 5 6 7
  alterparam code = $trim
  reset
  tran 0.2p 400p
  let vdiff = v(out)
  let iphoto = @iphoto[current]
  let vcc = v(vcc)
  let vddd = v(vddd)
  wrdata step_{$trim}.txt vdiff iphoto vcc vddd
  destroy all
end
.endc
.end
