kakora model_loop: the offset loop's blocks, opened at inj in normal and in fast mode, and the TIA with the loop open, at the code that the trim search selects, run isothermal
.include $ROOT/spice/kakora_lane.spice

* SUPPLIES
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}

* CONTROL, static levels through the driver's resistance
.param code=2
vlow low 0 0
vhigh high 0 {vddd}
vt0 lt0 0 {vddd * (code - 2 * floor(code / 2))}
vt1 lt1 0 {vddd * (floor(code / 2) - 2 * floor(code / 4))}
vt2 lt2 0 {vddd * floor(code / 4)}
rpd low ctl_pd 1k
rpre low ctl_pre 1k
rslow low ctl_slow 1k
rfast high ctl_fast 1k
rt0 lt0 ctl_t0 1k
rt1 lt1 ctl_t1 1k
rt2 lt2 ctl_t2 1k

* LEVEL SHIFTERS shared by the two open loops
xls_pd ctl_pd pd_h pdb_h vddd vcc 0 kakora_ls
xls_pre ctl_pre pre_h preb_h vddd vcc 0 kakora_ls
xls_slow ctl_slow slow_h slowb_h vddd vcc 0 kakora_ls
xls_fast ctl_fast fast_h fastb_h vddd vcc 0 kakora_ls
xls_t0 ctl_t0 t0_h t0b_h vddd vcc 0 kakora_ls
xls_t1 ctl_t1 t1_h t1b_h vddd vcc 0 kakora_ls
xls_t2 ctl_t2 t2_h t2b_h vddd vcc 0 kakora_ls

* NORMAL MODE LOOP, opened at inj
* The inductor closes the loop at DC, the capacitor holds the loop side at AC ground, and the
* test current enters the front end's side. The returned current is i(vbn).
iphn 0 pdn dc 20u ac 0
cpdn pdn 0 19f
xfn pdn injn outpn outnn ibn pd_h pdb_h pre_h t0_h t1_h t2_h vcc 0 kakora_front
xon outpn outnn retn slow_h slowb_h pre_h pd_h ibn vcc 0 kakora_ocl
lbn retn injn 1g
cbn retn retnx 1
vbn retnx 0 0
itn 0 injn dc 0 ac 1
rloadn outpn outnn 100
cloadpn outpn 0 100f
cloadnn outnn 0 100f

* FAST MODE LOOP
iphf 0 pdf dc 20u
cpdf pdf 0 19f
xff pdf injf outpf outnf ibf pd_h pdb_h pre_h t0_h t1_h t2_h vcc 0 kakora_front
xof outpf outnf retf fast_h fastb_h pre_h pd_h ibf vcc 0 kakora_ocl
lbf retf injf 1g
cbf retf retfx 1
vbf retfx 0 0
itf 0 injf dc 0 ac 1
rloadf outpf outnf 100
cloadpf outpf 0 100f
cloadnf outnf 0 100f

* The operating point at ss_cold needs a path from every node to ground and a larger gmin, as in the
* stability bench
.options rshunt=1e12 gmin=1e-9
.control
set wr_vecnames
set wr_singlescale
ac dec 40 1k 200meg
let injn = v(outpn) - v(outnn)
let injf = v(outpf) - v(outnf)
let ocln = -i(vbn) / (v(outpn) - v(outnn))
let oclf = -i(vbf) / (v(outpf) - v(outnf))
let injn_re = real(injn)
let injn_im = imag(injn)
let injf_re = real(injf)
let injf_im = imag(injf)
let ocln_re = real(ocln)
let ocln_im = imag(ocln)
let oclf_re = real(oclf)
let oclf_im = imag(oclf)
wrdata model_loop_ac.txt injn_re injn_im injf_re injf_im ocln_re ocln_im oclf_re oclf_im

* TIA WITH THE LOOP OPEN, the photocurrent in place of the test current
alter @itn[acmag] = 0
alter @itf[acmag] = 0
alter @iphn[acmag] = 1
ac dec 40 1meg 100g
let tia = v(xfn.tia_p) - v(xfn.tia_n)
let tia_re = real(tia)
let tia_im = imag(tia)
wrdata model_tia_ac.txt tia_re tia_im
.endc
.end
