kakora wake_pd: sequencer in d_cosim, wake-up from the settled power-down state, input DC held, trim code 2
.include $ROOT/spice/kakora_lane.spice

* SUPPLIES
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}

* PHOTODIODE, held through power-down
.param iin=20u
iphoto 0 pd dc {iin}
cpd pd 0 19f

* CLOCK, RESET AND WAKE
* 50 ps edges through 50 ohm, about 20 fF at each pin. Reset is released at 12 ns, clear of the clock
* edges at 5 and 15 ns. wake is requested 0.2 ns after the clock edge at 45 ns.
vclk clk_src 0 pulse(0 {vddd} 5n 50p 50p 4.95n 10n)
rclk clk_src clk 50
cclk clk 0 20f
vrst rst_src 0 pwl(0 0 12n 0 12.05n {vddd})
rrst rst_src rst_n 50
crst rst_n 0 20f
vwake wake_src 0 pwl(0 0 45.2n 0 45.25n {vddd})
rwake wake_src wake 50
cwake wake 0 20f

* POWER-DOWN HOLD
* d_cosim holds every output at 0 at the operating point, so hold keeps pd high through it and
* hands pd to the sequencer at 8 ns, while the sequencer's reset holds its own pd high. The
* operating point is then the lane settled in power-down, as after a power-down of any length.
vhold hold_src 0 pwl(0 {vddd} 8n {vddd} 8.05n 0)
rhold hold_src hold 50
chold hold 0 20f

* SEQUENCER
* Equal bridge thresholds: with a band between them the bridge sends X through mid-swing, and
* Verilog counts 0 to X and X to 1 as two clock edges.
.model to_logic adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=20p fall_delay=20p)
.model to_vddd dac_bridge(out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=60p t_fall=60p input_load=1f)
* d_cosim adds 1 ns to every output unless told, so delay is a flop's clock to output
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kakora_seq.vvp"] delay=200p
ain [clk rst_n wake] [clk_d rst_n_d wake_d] to_logic
aseq [clk_d rst_n_d wake_d] [pd_d pre_d fast_d ready_d] seq
aout [pd_d pre_d fast_d ready_d] [pd_a pre_a fast_a ready_a] to_vddd

* DRIVERS ON VDDD
xbpd ctl_pd pd_a hold vddd 0 sg13g2_or2_2
xbpre ctl_pre pre_a vddd 0 sg13g2_buf_2
xbfast ctl_fast fast_a vddd 0 sg13g2_buf_2
xbready ready ready_a vddd 0 sg13g2_buf_2
cready ready 0 20f
xbt0 ctl_t0 0 vddd 0 sg13g2_buf_2
xbt1 ctl_t1 vddd vddd 0 sg13g2_buf_2
xbt2 ctl_t2 0 vddd 0 sg13g2_buf_2

xlane pd outp outn ctl_pd ctl_pre ctl_fast ctl_t0 ctl_t1 ctl_t2 vcc vddd 0 kakora_lane

* LOAD, 100 ohm differential and the pads
rload outp outn 100
cloadp outp 0 100f
cloadn outn 0 100f

* With the bias off, the operating point needs a path from every node to ground. The 1 Tohm shunts
* draw a few picoamperes at most, against the 0.13 to 0.34 uA with which M18 holds CB's
* lower plate in power-down.
.options rshunt=1e12
.options method=gear reltol=1e-4
* SAVED NODES, the judged device terminals and what is measured
.include $ROOT/build/benches/wake_pd_save.inc
.save v(pd) v(vcc) v(outp) v(outn) v(ready) v(wake) v(vddd) v(ctl_pd) v(ctl_pre) v(ctl_fast)

.control
set wr_vecnames
set wr_singlescale

* The run ends 100 ns after the latest ready that the wake row allows
tran 1n 445n 0 1n
let vdiff = v(outp) - v(outn)
let half = 0.5 * v(vddd)[0]

* WAKE TO READY
meas tran t_wake when v(wake)=$&half rise=1
meas tran t_ready when v(ready)=$&half rise=1
let wake_ns = (t_ready - t_wake) * 1e9

* OFFSET, over 100 ns from ready
let window_end = t_ready + 100e-9
let vabs = abs(vdiff)
meas tran offset_window max vabs from=$&t_ready to=$&window_end
let offset_mv = offset_window * 1e3
print wake_ns offset_mv

* The waveform is written only when the run starts in power-down, so the stress figures fail otherwise
if v(ctl_pd)[0] gt half and v(ctl_pre)[0] lt half and v(ctl_fast)[0] lt half
  write wake_pd.raw
else
  echo "wake_pd: the operating point is not in power-down, so no waveform is written"
end
.endc
.end
