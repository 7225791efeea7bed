kakora loop_step: the closed offset loop's answer to a 1 uA step into inj, in normal and in fast mode, trim code 2
.include $ROOT/spice/kakora_lane.spice

* SUPPLIES
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}

* CONTROL, static levels through the driver's resistance
vlow low 0 0
vhigh high 0 {vddd}
rpd low ctl_pd 1k
rpre low ctl_pre 1k
rslow low ctl_slow 1k
rfast high ctl_fast 1k
rt0 low ctl_t0 1k
rt1 high ctl_t1 1k
rt2 low ctl_t2 1k

* PHOTODIODE DC
.param iin=20u

* LEVEL SHIFTERS shared by the two loops
xls_pd ctl_pd pd_h pdb_h vddd vcc 0 kakora_ls
xls_pre ctl_pre pre_h preb_h vddd vcc 0 kakora_ls
xls_slow ctl_slow slow_h slowb_h vddd vcc 0 kakora_ls
xls_fast ctl_fast fast_h fastb_h vddd vcc 0 kakora_ls
xls_t0 ctl_t0 t0_h t0b_h vddd vcc 0 kakora_ls
xls_t1 ctl_t1 t1_h t1b_h vddd vcc 0 kakora_ls
xls_t2 ctl_t2 t2_h t2b_h vddd vcc 0 kakora_ls

* NORMAL MODE, stepped at 1 us; vsn carries the injection's answer
iphn 0 pdn dc {iin}
cpdn pdn 0 19f
xfn pdn injn outpn outnn ibn pd_h pdb_h pre_h t0_h t1_h t2_h vcc 0 kakora_front
xon outpn outnn retn slow_h slowb_h pre_h pd_h ibn vcc 0 kakora_ocl
vsn retn injn 0
istepn 0 injn pwl(0 0 1u 0 1.001u 1u)
rloadn outpn outnn 100
cloadpn outpn 0 100f
cloadnn outnn 0 100f

* FAST MODE, stepped at 100 ns
iphf 0 pdf dc {iin}
cpdf pdf 0 19f
xff pdf injf outpf outnf ibf pd_h pdb_h pre_h t0_h t1_h t2_h vcc 0 kakora_front
xof outpf outnf retf fast_h fastb_h pre_h pd_h ibf vcc 0 kakora_ocl
vsf retf injf 0
istepf 0 injf pwl(0 0 100n 0 101n 1u)
rloadf outpf outnf 100
cloadpf outpf 0 100f
cloadnf outnf 0 100f

.options rshunt=1e12 gmin=1e-9
.control
set wr_vecnames
set wr_singlescale
save vsn#branch vsf#branch
tran 1n 12u 0 2n
let answer_normal = i(vsn)
let answer_fast = i(vsf)
wrdata loop_step.txt answer_normal answer_fast
.endc
.end
