* LANE WITH ITS STAGE INPUTS BROUGHT OUT
* kakora_lane, flattened one level, with each stage's input a port of its own, so that a bench can
* drive one stage alone. The wire loads stay with the stage that drives them.
.subckt model_lane in outp outn pd pre fast trim0 trim1 trim2 vcc vddd gnd
+ tia_p tia_n chi_p chi_n ch_p ch_n pai_p pai_n pa_p pa_n bufi_p bufi_n
xls_pd pd pd_h pdb_h vddd vcc gnd kakora_ls
xls_pre pre pre_h preb_h vddd vcc gnd kakora_ls
xls_fast fast fast_h fastb_h vddd vcc gnd kakora_ls
xls_t0 trim0 t0_h t0b_h vddd vcc gnd kakora_ls
xls_t1 trim1 t1_h t1b_h vddd vcc gnd kakora_ls
xls_t2 trim2 t2_h t2b_h vddd vcc gnd kakora_ls
xbias pd_h pdb_h pre_h ib_tia ib_ch ib_pa ib_buf ib_ocl vcc gnd kakora_bias
xtia in inj tia_p tia_n ib_tia pdb_h pre_h vcc gnd kakora_tia
xch chi_p chi_n ch_p ch_n ib_ch vcc gnd kakora_ch
xpa pai_p pai_n pa_p pa_n ib_pa t0_h t1_h t2_h vcc gnd kakora_pa
xbuf bufi_p bufi_n outp outn ib_buf vcc gnd kakora_buf
xocl outp outn inj fast_h fastb_h pre_h pd_h ib_ocl vcc gnd kakora_ocl

* wire load estimates, as in kakora_front and kakora_lane
cw_tia_p tia_p gnd 4f
cw_tia_n tia_n gnd 4f
cw_ch_p ch_p gnd 4f
cw_ch_n ch_n gnd 4f
cw_pa_p pa_p gnd 4f
cw_pa_n pa_n gnd 4f
cw_ib_tia ib_tia gnd 20f
cw_ib_ch ib_ch gnd 20f
cw_ib_pa ib_pa gnd 20f
cw_ib_buf ib_buf gnd 20f
cw_outp outp gnd 30f
cw_outn outn gnd 30f
cw_inj inj gnd 40f
cw_ib_ocl ib_ocl gnd 20f
cw_pd pd_h gnd 30f
cw_pdb pdb_h gnd 30f
cw_pre pre_h gnd 30f
cw_fast fast_h gnd 30f
cw_fastb fastb_h gnd 30f
cw_t0 t0_h gnd 30f
cw_t1 t1_h gnd 30f
cw_t2 t2_h gnd 30f
.ends model_lane

* ONE STAGE DRIVEN ALONE
* The inductors carry the previous stage's DC level, the capacitors hold the stage's input at the
* source's AC level, so the stage is driven alone while the lane keeps its operating point.
.subckt model_drive from_p from_n to_p to_n source_p source_n
lp from_p to_p 1g
ln from_n to_n 1g
cp to_p source_p 1
cn to_n source_n 1
.ends model_drive
