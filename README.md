# kakora

kakora is the receive front end of one lane of a 25 Gb/s NRZ optical link in IHP SG13G2. A
germanium photodiode on a face-to-face bonded photonic die drives the lane's input with up to
40 uA peak-to-peak around a 20 uA mean. The lane turns that current into a differential voltage
across an external 100 ohm load, powers down between bursts and wakes to a settled offset in a
fixed time.

The input stage is a fully differential shunt-feedback TIA. The photodiode drives one base of an
npn13G2 pair and a 5.9 pF cap_cmim AC-grounds the other, so the differential transimpedance is
close to 2RF at the bandwidth of one half-circuit. The pair runs at an open-loop gain of about 3,
so the TIA gives 63.3 to 65.0 dBohm against 2RF = 66.5 dBohm (RF = 1.06 kohm). A Cherry-Hooper stage, a post-amplifier with a 3-bit trim of
its capacitive peaking and a 50 ohm back-terminated buffer follow. A type-1 offset loop senses the
output and injects current at the TIA's grounded input. A wake-up sequencer in SystemVerilog holds
the loop in a fast-settle mode for a counted number of cycles and then asserts ready.

```
            +------+   +------+   +------------+   +-------+
 in  ---+-->| TIA  |-->|  CH  |-->| PA (trim)  |-->|  BUF  |--> outp, outn (100 ohm)
 19 fF  |   +------+   +------+   +------------+   +-------+          |
        |      ^ inj (TIA unused input, CB to ground)                  |
        |      +-------------- OTA <--- RC low-pass <-----------------+   (offset loop)
        |   BIAS (delta-VBE on rsil, power-down, start-up) feeds every block as currents
        |   LS: six level shifters, vddd to vcc (pd, pre, fast, trim0..2)
        |   SEQ: wake-up sequencer (SystemVerilog, vddd, 100 MHz clock)
```

## Results

Every figure below comes from `signoff sim signoff/kakora.toml BENCH --corner CORNER --samples 0`,
one bench at each of the five locked corners (tt; ss_hot and ss_cold at 2.375 V, 85 C and -20 C;
ff_hot and ff_cold at 2.625 V, 85 C and -20 C), and the wake bench with its 20 fixed-seed mismatch
samples at tt, run on the design at commit dc85c99. Later commits change only documents, schematic
notes, the fault patches, how the layout scripts are written (not a device or a shape) and the
convergence aids of the pd and stab decks. The CI run of `.ci/run` on a clean clone at commit
0caf8ee gave the same worst figures to the digits shown (pd_current below is from that run), with
SIGNOFF OPEN for kakora, only the model and sequencer rows open, SIGNOFF PASS for kakora_tia and
kakora_ch, 84 unit tests passed, both planted circuit faults and the layout fault caught, and
`make test` took 16 min 20 s on 8 cores. The lane
simulates the drawn TIA and Cherry-Hooper stage extracted from their layouts, and the other five
cells as schematics with estimated wire loads. ac, noise and eye first run the trim search, which
picked code 4 at every corner.

| Corner | Code | Midband | TIA alone | Bandwidth | Noise | Eye | Droop, 31 bits | Fast crossover at 0, 20, 50 uA |
|---|---|---|---|---|---|---|---|---|
| tt | 4 | 78.06 dBohm | 64.15 dBohm | 18.86 GHz | 0.898 uA | 303.4 mV | 0.68 dB | 7.5, 10.0, 13.5 MHz |
| ss_hot | 4 | 77.77 dBohm | 64.95 dBohm | 15.98 GHz | 0.978 uA | 290.5 mV | 0.68 dB | 4.5, 6.0, 8.2 MHz |
| ss_cold | 4 | 76.44 dBohm | 64.65 dBohm | 15.93 GHz | 0.779 uA | 250.6 mV | 0.48 dB | 4.8, 6.4, 8.6 MHz |
| ff_hot | 4 | 79.26 dBohm | 63.53 dBohm | 22.03 GHz | 1.035 uA | 348.7 mV | 0.94 dB | 11.3, 14.9, 19.7 MHz |
| ff_cold | 4 | 78.16 dBohm | 63.26 dBohm | 21.60 GHz | 0.798 uA | 307.7 mV | 0.69 dB | 11.9, 15.6, 20.7 MHz |

The midband transimpedance (500 MHz) spreads 2.8 dB over the corners, against 5.2 dB when the
bias was PTAT on rppd. The TIA alone gives 63.3 to 65.0 dBohm, 75 to 84% of 2RF, and its 1.7 dB
spread is mostly rppd's corner in RF.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| eye_tt, vertical eye at tt | at least 100 mV | 303.4 mV | tt | met |
| eye, vertical eye | at least 100 mV | 250.6 mV | ss_cold | met |
| bw, -3 dB bandwidth at the selected code | at least 12 GHz | 15.93 GHz | ss_cold | met |
| bw_stretch | at least 17 GHz | 15.93 GHz | ss_cold | stretch, missed |
| noise, input-referred, 10 MHz to 20 GHz | at most 2.8 uA | 1.035 uA | ff_hot | met |
| wake, power-down to ready | at most 300 ns | 270.2 ns | ss_cold | met |
| wake_mc | at most 300 ns | 270.2 ns | tt, 20 samples | met |
| offset, after wake-up, 20 uA | at most 15 mV | 2.64 mV | ss_hot | met |
| offset_mc | at most 15 mV | 2.53 mV | tt, 20 samples | met |
| pd_current | at most 5 uA | 0.025 uA | ff_hot | met |
| power | at most 150 mW | 74.4 mW | tt | met |
| vcb, power-down and wake-up | at most 1.2 V | 1.133 V | ff_hot | met |
| vcb_eye, with data | at most 1.2 V | 0.895 V | ss_cold | met |
| loop_pm, normal mode | at least 45 deg | 70.0 deg | ff_cold | met |
| loop_pm_fast | at least 45 deg | 90.0 deg | ff_hot | met |
| tia_peak | at most 2 dB | 0.34 dB | ff_hot | met |
| ch_peak | at most 2 dB | 1.06 dB | ff_hot | met |
| startup, settling after the ramp ends | at most 1000 ns | 0 ns | every corner | met |
| loop_fc_fast (own), 20 uA | at least 4 MHz | 6.01 MHz | ss_hot | met |
| loop_fc_fast_iin (own), 0 and 50 uA | at least 4 MHz | 4.49 MHz | ss_hot, 0 uA | met |
| offset_iin (own), 0 and 50 uA | at most 15 mV | 5.01 mV | ss_hot, 50 uA | met |
| offset_settled (own), 20 uA | at most 15 mV | 0.090 mV | ff_cold | met |
| offset_settled_iin (own) | at most 15 mV | 0.099 mV | ff_cold, 0 uA | met |
| vcb_dc (own), signal path at DC | at least 0 V | 0.066 V | ff_cold | met |
| vbc_eye (own), forward bias with data | at most 0.3 V | 0.144 V | ff_hot | met |
| droop (own), 31 identical bits | at most 1 dB | 0.94 dB | ff_hot | met |
| bias_wake (own), pd release to bias up | at most 50 ns | 25.7 ns | ss_hot | met |
| cmdm (own), output CM/DM at 10 GHz | at most 2% | 0.054% | ss_hot | met |
| model_noise, sensitivity, seq_* | | not built | | pending |

The two drawn cells have their own configurations. `signoff run signoff/kakora_tia.toml` and
`signoff run signoff/kakora_ch.toml` give zero DRC errors and an LVS match for each, with the TIA's
bandwidth alone at 18.4 GHz or more (row tia_bw, from the photodiode into the Cherry-Hooper stage's
input) and the Cherry-Hooper stage's gain at 9.5 dB or more (row ch_gain), both extracted, at every
corner. The TIA covers 9,919 um2 and the Cherry-Hooper stage 4,772 um2.

![TIA layout](doc/kakora_tia_layout.png)

![Cherry-Hooper layout](doc/kakora_ch_layout.png)

The same runs give an offset-loop gain of 70 to 82 dB at 10 Hz in normal mode (37 to 44 dB in fast
mode), and in power-down at most 1.32 V between the terminals of any sg13_lv device and 2.64 V for
sg13_hv. The wake-up figures hold at 0 and 50 uA as well: the largest collector-base voltage is
1.151 V (ff_hot, 0 uA). The fast crossover against the CB pole, and the forward bias during
wake-up, are written down in [Design failures](doc/failures.rst). The eye at tt:

![Eye at tt](doc/eye_tt.png)

Three planted faults come with the parts they test: a TIA feedback resistor left unwired in the
layout (caught by LVS of the TIA), the bias start-up device that never fires (caught by
bias_wake, 351 ns at ss_cold in a hand run of a patched copy), and the offset loop's integrating
capacitor entered ten times too large (caught by loop_fc_fast, 2.45 MHz at ff_cold in the same
hand run).

The crossings that the locked corners leave out (slow process at high supply and cold, fast
process at low supply and hot, and each process against the opposite passives) are run outside CI
by `make crossed`; [Crossed corners](doc/crossed.rst) records what they gave.

## Use

Two commands, from a clone with the tools below on the PATH. The first runs the whole lane at the
typical corner and writes the eye diagram to `build/signoff/kakora.sim.eye/spec/eye/tt/eye.png`.
The second runs every test, as CI does.

    make eye
    make test

`make layout` draws the TIA and the Cherry-Hooper stage into `build/layout`, `make pictures`
redraws their PNGs in `doc/`, and `make crossed` runs the crossed corners, which take longer than
CI allows.

The project needs IHP SG13G2 under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 with its Icarus
bridge `ivlng.so`, xschem, Icarus Verilog, Python 3 with its venv module (both commands install
numpy, scipy, matplotlib and pytest from `requirements.txt` into `.venv` first), and `signoff`, the
sign-off command of this machine, which judges every row of the specification. Its last line is the
verdict, and only SIGNOFF PASS is signed off. Everything not met yet is listed in `signoff/pending`,
which `make test` prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one xschem schematic each |
| `layout/` | Magic scripts that draw the TIA and the Cherry-Hooper stage, and the PCell and picture scripts they use |
| `spice/` | `kakora_front` and `kakora_lane`, by hand |
| `rtl/` | the wake-up sequencer |
| `benches/` | one ngspice deck for each bench of the specification |
| `kakora/` | eye, bandwidth, noise, settling and device-stress measurements, and the trim search |
| `signoff/` | the lane's configuration, the drawn cells' configurations, the locked limits and the pending list |
| `sweeps/` | the crossed corners, run by `make crossed` outside CI |
| `doc/` | design review, design failures |
| `tests/` | tests of the measurement code, and the planted faults in `tests/faults/` |
