* FRONT END
* Signal path and bias. inj is the TIA's unused input (the CB node).
.subckt kakora_front in inj outp outn ib_ocl pd pdb pre t0 t1 t2 vcc gnd
xbias pd pdb pre ib_tia ib_ch ib_pa ib_buf ib_ocl vcc gnd kakora_bias
xtia in inj tia_p tia_n ib_tia pdb pre vcc gnd kakora_tia
xch tia_p tia_n ch_p ch_n ib_ch vcc gnd kakora_ch
xpa ch_p ch_n pa_p pa_n ib_pa t0 t1 t2 vcc gnd kakora_pa
xbuf pa_p pa_n outp outn ib_buf vcc gnd kakora_buf

* wire load estimates, abutted stages
cw_tia_p tia_p gnd 4f
cw_tia_n tia_n gnd 4f
cw_ch_p ch_p gnd 4f
cw_ch_n ch_n gnd 4f
cw_pa_p pa_p gnd 4f
cw_pa_n pa_n gnd 4f
* bias lines run about 150 um to each block
cw_ib_tia ib_tia gnd 20f
cw_ib_ch ib_ch gnd 20f
cw_ib_pa ib_pa gnd 20f
cw_ib_buf ib_buf gnd 20f
* output pads and their routing
cw_outp outp gnd 30f
cw_outn outn gnd 30f
.ends kakora_front

* LANE
* Front end, offset loop and the level shifters of the six control inputs
.subckt kakora_lane in outp outn pd pre fast trim0 trim1 trim2 vcc vddd gnd
xls_pd pd pd_h pdb_h vddd vcc gnd kakora_ls
xls_pre pre pre_h preb_h vddd vcc gnd kakora_ls
xls_fast fast fast_h fastb_h vddd vcc gnd kakora_ls
xls_t0 trim0 t0_h t0b_h vddd vcc gnd kakora_ls
xls_t1 trim1 t1_h t1b_h vddd vcc gnd kakora_ls
xls_t2 trim2 t2_h t2b_h vddd vcc gnd kakora_ls
xfront in inj outp outn ib_ocl pd_h pdb_h pre_h t0_h t1_h t2_h vcc gnd kakora_front
xocl outp outn inj fast_h fastb_h pre_h pd_h ib_ocl vcc gnd kakora_ocl

* wire load estimates: the loop runs from the output pads back to the TIA
cw_inj inj gnd 40f
cw_ib_ocl ib_ocl gnd 20f
* control lines run about 200 um from the level shifters
cw_pd pd_h gnd 30f
cw_pdb pdb_h gnd 30f
cw_pre pre_h gnd 30f
cw_fast fast_h gnd 30f
cw_fastb fastb_h gnd 30f
cw_t0 t0_h gnd 30f
cw_t1 t1_h gnd 30f
cw_t2 t2_h gnd 30f
.ends kakora_lane
