trim test: second-order step whose damping ratio is 0.3 + 0.1 code, 1e11 rad/s
.temp 27

* SUPPLIES
vcc vcc 0 2.5
vddd vddd 0 1.2

* INPUT, 2 mV for the 2 uA step
iphoto 0 in pwl(0 20u 20p 20u 30p 22u)
rin in 0 1k

* SERIES RLC
.param code=0
edrive drive 0 in 0 1
rs drive mid {60 + 20 * code}  $ 2 zeta sqrt(L/C)
ls mid out 1n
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
