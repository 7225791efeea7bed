# kakora

kakora is the receive front end of one lane of a 25 Gb/s NRZ optical link in IHP SG13G2. A
germanium photodiode on a face-to-face bonded photonic die drives the lane's input with up to
40 uA peak-to-peak around a 20 uA mean. The lane turns that current into a differential voltage
across an external 100 ohm load, powers down between bursts and wakes to a settled offset in a
fixed time.

The input stage is a fully differential shunt-feedback TIA. The photodiode drives one base of an
npn13G2 pair and a 5 pF cap_cmim AC-grounds the other, so the differential transimpedance is 2RF
at the bandwidth of one half-circuit. A Cherry-Hooper stage, a post-amplifier with a 3-bit trim of
its capacitive peaking and a 50 ohm back-terminated buffer follow. A type-1 offset loop senses the
output and injects current at the TIA's grounded input. A wake-up sequencer in SystemVerilog holds
the loop in a fast-settle mode for a counted number of cycles and then asserts ready.

```
            +------+   +------+   +------------+   +-------+
 in  ---+-->| TIA  |-->|  CH  |-->| PA (trim)  |-->|  BUF  |--> outp, outn (100 ohm)
 19 fF  |   +------+   +------+   +------------+   +-------+          |
        |      ^ inj (TIA unused input, CB to ground)                  |
        |      +-------------- OTA <--- RC low-pass <-----------------+   (offset loop)
        |   BIAS (PTAT, power-down, start-up) feeds every block as currents
        |   LS: six level shifters, vddd to vcc (pd, pre, fast, trim0..2)
        |   SEQ: wake-up sequencer (SystemVerilog, vddd, 100 MHz clock)
```

## Results

Every figure below comes from one run of `signoff run signoff/kakora.toml` on the schematics at
commit f5bdee6, at the five corners of the locked limits (tt; ss_hot and ss_cold at 2.375 V, 85 C and
-20 C; ff_hot and ff_cold at 2.625 V, 85 C and -20 C), with 20 fixed-seed mismatch samples at tt for
the wake-up rows. ac, noise and eye run at trim code 2, chosen by hand, because the trim procedure is
not built yet. No cell is drawn yet, so nothing is extracted.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| eye_tt, vertical eye at tt | at least 100 mV | 268 mV | tt | met |
| eye, vertical eye | at least 100 mV | 168 mV | ss_cold | met |
| bw, -3 dB bandwidth | at least 12 GHz | 11.46 GHz (13.96 at tt) | ss_cold | missed, pending |
| bw_stretch | at least 17 GHz | 11.46 GHz | ss_cold | stretch, missed |
| noise, input-referred, 10 MHz to 20 GHz | at most 2.8 uA | 1.04 uA | ff_hot | met |
| wake, power-down to ready | at most 300 ns | 230.2 ns | ss_hot | met |
| wake_mc | at most 300 ns | 230.2 ns | tt, 20 samples | met |
| offset, after wake-up | at most 15 mV | 2.58 mV | ss_hot | met |
| offset_mc | at most 15 mV | 3.24 mV | tt, 20 samples | met |
| pd_current | at most 5 uA | 0.024 uA | ff_hot | met |
| power | at most 150 mW | 76.4 mW | tt | met |
| vcb, power-down and wake-up | at most 1.2 V | 1.083 V | ss_hot | met |
| vcb_eye, with data | at most 1.2 V | 0.919 V | ss_cold | met |
| loop_pm, normal mode | at least 45 deg | 67.0 deg | ff_hot | met |
| loop_pm_fast | at least 45 deg | 86.2 deg | ff_hot | met |
| tia_peak | at most 2 dB | 0.04 dB | ff_hot | met |
| ch_peak | at most 2 dB | 1.09 dB | ff_hot | met |
| startup, settling after the ramp ends | at most 1000 ns | 0 ns | every corner | met |
| model_noise, sensitivity, seq_* | | not built | | pending |

The same run gives an offset-loop gain of 71 to 82 dB at 10 Hz in normal mode (37 to 46 dB in fast
mode), which shows the type-1 loop, a fast-mode crossover of 4.2 to 17.7 MHz, and in power-down at
ff_hot at most 1.32 V between the terminals of any sg13_lv device and 2.64 V for sg13_hv. The eye
at tt from that run:

![Eye at tt](doc/eye_tt.png)

## Use

Two commands, from a clone with the tools below on the PATH. The first runs the whole lane at the
typical corner and writes the eye diagram to `build/signoff/kakora.sim.eye/spec/eye/tt/eye.png`.
The second runs every test, as CI does.

    make eye
    make test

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
| `spice/` | `kakora_front` and `kakora_lane`, by hand |
| `rtl/` | the wake-up sequencer |
| `benches/` | one ngspice deck for each bench of the specification |
| `kakora/` | eye, bandwidth, noise, settling and device-stress measurements |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, design failures |
| `tests/` | tests of the measurement code |
