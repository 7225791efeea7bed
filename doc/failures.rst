Design failures
===============

Each failure met while building the lane, with its cause and its fix. Open ones are also listed in
``signoff/pending`` where they touch a row.

Signal path
-----------

Emitter resistance halves the gain
   npn13G2 has about 28.5 ohm / Nx of emitter resistance, which nearly halves the effective gm of
   a small device. The TIA loop gain fell to about 1 and the Cherry-Hooper stage gave 2 dB. The
   stages were resized with it counted (Cherry-Hooper Nx = 2, a smaller degeneration resistor).

The TIA's headroom rule limits its gain
   Keeping the TIA's full load drop below 0.23 V at ss_cold, so that the follower-fed
   Cherry-Hooper pair stays below 1.2 V collector-base when switched, caps the TIA's open-loop gain
   near 1.5. The TIA gives about 60 dBohm, and the Cherry-Hooper stage (+13.5 dB) and a buffer at
   -1.3 dB make up the 76 dBohm midband. The split differs from the plan's budget.

Wide sinks peak the split-tail stages
   The drain capacitance of wide sg13_hv sinks (about 0.85 fF/um) on split tails raised the gain
   gradually from 300 MHz up, and every trim code overshot by 17 to 30%. The post-amplifier now
   has narrow sinks at high overdrive and the buffer a common tail.

The CB step distorts a step response
   The high-pass step of CB near 20 to 30 MHz made the settled level of a step response drift, so
   overshoot read high. Overshoot is taken against the level 240 to 340 ps after the step.

Wake-up
-------

Sequencer bridges counted each clock edge twice
   An adc_bridge with in_low below in_high sends X through mid-swing, and Verilog counts 0 to X
   and X to 1 as two rising edges, so BIAS lasted 20 ns instead of 50. The bridge thresholds are
   equal.

d_cosim delays every output by 1 ns
   The default output delay of d_cosim is 1 ns. It is set to 200 ps, a flop's clock to output.

A coarse timescale races wake against the clock
   With a timescale of 1 ns / 1 ns Icarus rounds the inputs to 1 ns, and a wake request just
   after a clock edge landed on the edge. The sequencer uses 1 ns / 1 ps.
