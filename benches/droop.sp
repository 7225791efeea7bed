kakora droop: level drop over 31 identical bits at 25 Gb/s, 40 uA pp, trim code 2
.include $ROOT/spice/kakora_lane.spice

* SUPPLIES
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}

* PHOTODIODE
* The source rests at the mean (20 uA), so the operating point settles the loop and CB there. Eight
* alternating bits keep that balance and end on a 0, so the run of ones starts with a full edge as in
* data. The input stays high after the 31st bit, so no later edge reaches its level.
iphoto 0 pd pwl(
+ 0 20u 40p 20u 50p 40u
+ 80p 40u 90p 0 120p 0 130p 40u
+ 160p 40u 170p 0 200p 0 210p 40u
+ 240p 40u 250p 0 280p 0 290p 40u
+ 320p 40u 330p 0 360p 0 370p 40u
+ )
cpd pd 0 19f

* CONTROL, static levels through the driver's resistance
* The trim code sets peaking near the bandwidth, far above the CB shelf that sets the drop.
vlow low 0 0
vhigh high 0 {vddd}
rpd low ctl_pd 1k
rpre low ctl_pre 1k
rfast low ctl_fast 1k
rt0 low ctl_t0 1k
rt1 high ctl_t1 1k
rt2 low ctl_t2 1k

xlane pd outp outn ctl_pd ctl_pre ctl_fast ctl_t0 ctl_t1 ctl_t2 vcc vddd 0 kakora_lane

* LOAD, 100 ohm differential and the pads
rload outp outn 100
cloadp outp 0 100f
cloadn outn 0 100f

.options method=gear reltol=1e-4
.save v(outp) v(outn)

.control
tran 1p 1.8n
let vdiff = v(outp) - v(outn)
let bit = 40e-12

* LEVELS against the balanced output before the preamble
meas tran base avg vdiff from=0 to=30p
let level = vdiff - base
meas tran edge when level=0 rise=last

* The early level is the third bit's, the first clear of the edge: at 12 GHz or more with at most 10%
* overshoot the step settles within two bits. The shelf decays over several nanoseconds, so starting
* there leaves out only 2 of the 30 bit periods of the drop. Each level is the mean over the middle
* half of its bit.
let early_from = edge + 2.25 * bit
let early_to = edge + 2.75 * bit
let end_from = edge + 30.25 * bit
let end_to = edge + 30.75 * bit
let run_end = time[length(time) - 1]
meas tran early avg level from=$&early_from to=$&early_to
meas tran late avg level from=$&end_from to=$&end_to
let early_mv = early * 1e3
let end_mv = late * 1e3
print early_mv end_mv
if end_to le run_end
  let droop_db = 20 * log10(early / late)
  print droop_db
else
  echo "droop: the run ends before the 31st bit"
end
.endc
.end
