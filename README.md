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

RESULTS

## Use

Two commands, from a clone with the tools below on the PATH. The first runs the whole lane at the
typical corner and writes the eye diagram to `build/signoff/kakora.sim.eye/spec/eye/tt/eye.png`.
The second runs every test, as CI does.

    make eye
    make test

The project needs IHP SG13G2 under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 with its Icarus
bridge `ivlng.so`, xschem, Icarus Verilog, Python 3 with numpy, scipy, matplotlib and pytest (`.ci/run`
installs them in `.venv`), and `signoff`, the sign-off command of this machine, which judges every
row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off.
Everything not met yet is listed in `signoff/pending`, which `make test` prints.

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
