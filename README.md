# kakora

kakora is the receive front end of one lane of a 25 Gb/s NRZ optical link in IHP SG13G2. A
germanium photodiode on a face-to-face bonded photonic die drives the lane's input with up to
40 uA peak-to-peak around a 20 uA mean. The lane turns that current into a differential voltage
across an external 100 ohm load, powers down between bursts and wakes to a settled offset in a
fixed time.

```
            +------+   +------+   +------------+   +-------+
 in  ---+-->| TIA  |-->|  CH  |-->| PA (trim)  |-->|  BUF  |--> outp, outn (100 ohm)
 19 fF  |   +------+   +------+   +------------+   +-------+          |
        |      ^ inj (TIA unused input, CB to the outputs' common mode)|
        |      +-------------- OTA <--- RC low-pass <-----------------+   (offset loop)
        |   BIAS (delta-VBE on rsil, power-down, start-up) feeds every block as currents
        |   LS: six level shifters, vddd to vcc (pd, pre, fast, trim0..2)
        |   SEQ: wake-up sequencer (SystemVerilog, vddd, 100 MHz clock)
```

The input stage is a fully differential shunt-feedback TIA. The photodiode drives one base of an
npn13G2 pair and a 5.9 pF cap_cmim AC-grounds the other, so the differential transimpedance is close
to 2RF at the bandwidth of one half-circuit. CB returns to a follower of the outputs' common mode
and the loads run from a filtered local supply, so ripple on vcc reaches both inputs alike. A clamp
takes the photocurrent to ground in power-down and while the bias starts, so the input never rises
above vcc. In power-down a sink of a fraction of a microampere keeps CB charged, and the lane wakes
alike after a power-down of any length. A Cherry-Hooper stage, a post-amplifier with a 3-bit trim of
its capacitive peaking and a 50 ohm back-terminated buffer follow. A type-1 offset loop senses the
output and injects current at the TIA's AC-grounded input. A wake-up sequencer in SystemVerilog
holds the loop in a fast-settle mode for a counted number of cycles and then asserts ready.

## Results

| Figure | Limit | Result over the five corners | Bench |
|---|---|---|---|
| -3 dB bandwidth at the selected trim code | at least 12 GHz (17 GHz stretch) | 15.89 GHz (ss_hot) to 21.6 GHz; the stretch is missed at ss_hot | ac |
| Input-referred noise, 10 MHz to 20 GHz | at most 2.8 uA rms | 0.81 to 1.01 uA rms | noise |
| Vertical eye, 25 Gb/s PRBS-7, 40 uA pp | at least 100 mV | 217.5 mV (ss_cold) to 317.9 mV | eye |
| Wake-up to ready | at most 300 ns | 280.1 to 280.2 ns, 280.16 ns worst of 20 mismatch samples | wake |
| Output offset after wake-up, 20 uA input | at most 15 mV | 1.77 mV, 4.07 mV worst of 20 mismatch samples, 7.66 mV at 50 uA (ss_hot) | wake |
| Power-down supply current, ff_hot | at most 5 uA | 0.690 uA | pd |
| Power at tt | at most 150 mW, aim 60 mW | 59.5 mW | op |
| Model noise against .noise | at most 15% | 0.7 to 5.6% | model |
| Model sensitivity at BER 1e-12 | at most 35 uA OMA (stretch) | 13.4 to 17.6 uA | model |
| Ripple for 10 mV on vcc, input-referred, 10 MHz to 10 GHz | at most 2 uA | 0.71 to 1.30 uA | psrr |
| V(in) - V(vcc), power-down, wake-up and data, 0 to 100 uA | at most 0 V | -0.085 V at most (pd, ss_cold, 100 uA) | pd, wake, eye |
| Forward base-collector bias from the wake request | at most 0.3 V | 0.056 V at most | wake |
| Collector-base voltage, power-down and wake-up | at most 1.2 V | 1.136 V at most (ff_hot) after 200 ns of power-down; 1.137 V at most (ff_hot) from the settled power-down, 1.142 V worst of 50 mismatch samples | wake, wake_pd |
| Offset loop phase margin, both modes, 0 to 50 uA | at least 45 deg | 50.7 deg at least (fast mode, ff_cold, 50 uA) | stab |

Every figure above is from `.ci/run` on a clean clone at commit 275b883, with the TIA and the
Cherry-Hooper stage extracted from their layouts and the other cells as schematics, except the two
model rows, which come from the model fitted to block runs at the same corners. That run passed
202 unit tests and gave SIGNOFF PASS for the lane (all 46 items of its spec check, the
specification's rows and the own ones at every corner with the mismatch samples, and the four
planted faults caught) and SIGNOFF
PASS for the drawn TIA (15,570 um2, tia_bw 18.7 to 27.4 GHz) and Cherry-Hooper stage (3,977 um2,
ch_gain 8.73 to 10.40 dB), each with zero DRC errors and an LVS match. `make test` took 12 min
48 s on 8 cores.

The [datasheet](doc/datasheet.rst) gives the lane's pins, operating conditions and the full table
of characteristics from the same run, with plots of the frequency response, the eye, the noise
density, the wake-up and the bit error ratio against OMA. `signoff/pending` lists what is still
open: the stretch bandwidth at ss_hot, which the supply-rejecting TIA took back; the fast-mode
crossover against a third of the CB pole; and the cells not drawn yet, with the two drawn ones that
don't abut.

npn13G2's self-heating is wrong in ngspice's .ac below its thermal pole, so the stab bench takes
the offset loop's gain isothermal, each device at its heated temperature, and adds the
electrothermal part measured from the front end's step with and without self-heating
(`kakora/loop.py`); the model takes the same view, and the loop_step bench holds it against a
closed-loop transient at ff_cold. The trim procedure picks the peaking code from the pulse response
that the simulated step gives. The design's failures and their repairs are in
[Design failures](doc/failures.rst), the review's findings in [Design review](doc/design_review.rst),
and the crossings that the locked corners leave out in [Crossed corners](doc/crossed.rst), recorded
for the lane before its supply-rejecting TIA and not run since.

## Use

From a clone with the tools below on the PATH:

    make test                              # every test, as CI runs it
    make sim BENCH=eye CORNER=ss_cold      # one bench at one corner, without mismatch samples
    make eye                               # the eye at tt, with its picture

`make sim` takes any bench of `signoff/kakora.toml` (ac, noise, eye, psrr, wake, wake_pd, pd, op,
stab, loop_step, start, droop, model, model_loop) and any corner (tt, ss_hot, ss_cold, ff_hot,
ff_cold), and `SAMPLES=20` adds the mismatch samples. Each run leaves its decks, logs and waveforms in
`build/signoff/kakora.sim.BENCH/`; the eye's picture is `spec/eye/CORNER/eye.png` there.
`make layout` draws the TIA and the Cherry-Hooper stage into `build/layout`, and `make pictures`
redraws their PNGs in `doc/`. `make model` runs the model bench at tt and leaves the BER curve in
`build/model/spec/model/tt/`. `make seq` runs the sequencer's testbench and reset test, and
`make flow` takes the sequencer through the kit's OpenROAD flow into `build/flow`. `make datasheet`
redraws the datasheet's plots and table from the run folders that `make test` leaves, and
`make crossed` runs the crossed corners, which take longer than CI allows.

The project needs IHP SG13G2 under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 with its Icarus
bridge `ivlng.so`, xschem, Magic, KLayout, Icarus Verilog, Yosys with read_slang, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), Python 3 with its venv module
(every make target installs numpy, scipy, matplotlib and pytest from `requirements.txt` into
`.venv` first and runs in it), and `signoff`, the sign-off command of this machine, which judges
every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off.
Everything not met yet is listed in `signoff/pending`, which `make test` prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one xschem schematic each |
| `layout/` | Magic scripts that draw the TIA and the Cherry-Hooper stage, and the PCell and picture scripts they use |
| `spice/` | `kakora_front` and `kakora_lane`, by hand |
| `rtl/` | the wake-up sequencer |
| `flow/` | the sequencer's OpenROAD flow script, its constraints and its timing at two corners |
| `benches/` | one ngspice deck for each bench, the model's block runs and the loop's thermal runs |
| `kakora/` | eye, bandwidth, noise, settling and device-stress measurements, the loop's heated view, the trim search and the model |
| `signoff/` | the lane's configuration, the drawn cells' configurations, the locked limits and the pending list |
| `sweeps/` | the crossed corners, run by `make crossed` outside CI |
| `doc/` | datasheet and its generator, design review, design failures, crossed corners |
| `tests/` | tests of the measurement code and the model, the sequencer's testbench and reset test in `tests/seq/`, and the planted faults in `tests/faults/` |
