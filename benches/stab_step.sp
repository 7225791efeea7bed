kakora stab_step: the front end's step response from inj or from in to the output at the closed loop's operating point, trim code 2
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
rt0 low ctl_t0 1k
rt1 high ctl_t1 1k
rt2 low ctl_t2 1k
xls_pd ctl_pd pd_h pdb_h vddd vcc 0 kakora_ls
xls_pre ctl_pre pre_h preb_h vddd vcc 0 kakora_ls
xls_slow ctl_slow slow_h slowb_h vddd vcc 0 kakora_ls
xls_t0 ctl_t0 t0_h t0b_h vddd vcc 0 kakora_ls
xls_t1 ctl_t1 t1_h t1b_h vddd vcc 0 kakora_ls
xls_t2 ctl_t2 t2_h t2b_h vddd vcc 0 kakora_ls

* FRONT END WITH THE LOOP OPEN
* The injection holds the closed loop's DC current with self-heating, and the step enters inj or in.
* The loop only loads the bias's ib_ocl output; its own output goes to a fixed level.
.param iin=20u
.param injection=20u
.param step_inj=1u
.param step_in=0
iph 0 pd dc {iin}
istepin 0 pdt pwl(0 0 2n 0 2.2n {step_in})
vtdin pdt pd 0
cpd pd 0 19f
xf pd inj outp outn ib pd_h pdb_h pre_h t0_h t1_h t2_h vcc 0 kakora_front
ihold 0 inj dc {injection}
itd 0 injt pwl(0 0 2n 0 2.2n {step_inj})
vtd injt inj 0
xo outp outn ret slow_h slowb_h pre_h pd_h ib vcc 0 kakora_ocl
vret ret 0 1.5
rload outp outn 100
cloadp outp 0 100f
cloadn outn 0 100f

.options rshunt=1e12 gmin=1e-9
.control
set wr_vecnames
set wr_singlescale
* The thermal part settles with a time constant of 7 to 11 ns, so the run lasts about fourteen of them
tran 20p 150n 0 200p
let front_step = v(outp) - v(outn)
let injected = i(vtd) + i(vtdin)
wrdata step.txt front_step injected
.endc
.end
