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

Vcb of the Cherry-Hooper input at hot corners (open)
   With data at ss_hot the Cherry-Hooper input transistor is forward biased by 0.17 to 0.25 V
   collector-base, and by 0.11 V at DC at ff_hot, because the 1 mA drop across its 320 ohm
   feedback resistor grows with rsil's temperature coefficient. No row is missed. A smaller load
   or a resistor from vcc to the first-stage collectors would mend it.

The input overshoots vcc at wake-up (open)
   Between ``pdb`` rising and the follower sinks conducting, the photocurrent lifts ``in`` to
   vcc + 0.56 V for about 1 ns, which forward biases the TIA input transistor's collector-base
   junction. It stays below the 3.3 V rating of sg13_hv. Releasing the clamps after the bias is up
   would mend it.

The CB step distorts a step response
   The high-pass step of CB near 20 to 30 MHz made the settled level of a step response drift, so
   overshoot read high. Overshoot is taken against the level 240 to 340 ps after the step.

Bias
----

The PTAT current came out flat over temperature
   rsil's temperature coefficient (about +3100 ppm/K) cancelled the PTAT slope, so the output rose
   only 1% from 27 C to 85 C. The PTAT resistor is rppd (about +170 ppm/K).

The bias woke too slowly
   A 1 uA sink had to discharge the start-up sense node, so the core took more than 50 ns to
   wake. The sense node now rests low in power-down and the start-up path is gated by ``pd``.

The boost stressed the Cherry-Hooper stage
   A boost of 2.9 times while ``pre`` is high tripled every tail current, and the Cherry-Hooper
   output transistor reached 1.21 V collector-base during wake-up (1.197 V in the lane at tt). The
   boost legs are now 1:1, so the outputs double.

A shunt that made the start-up necessary
   The core started from leakage at four corners without its start-up device, so an 80 kohm
   shunt from the base line to ground was added to hold the zero-current state. The shunt makes
   the core depend on its start-up at every corner, a weaker design, so it was taken out. At
   ss_cold the core does not start from leakage, and the ``startup`` row fails there when the
   start-up device never fires.

The ib pins sat too high
   The input diode of the offset loop put its ``ib`` pin at 1.22 V. It is four times wider, and
   the pin sits at 0.92 V.

Offset loop
-----------

Scaling one OTA can't give the fast mode
   Raising one OTA's transconductance 25 times either multiplied its load mismatch through the
   degeneration or left its bias too slow to settle. A second OTA, switched onto the integrator
   in fast mode, gives a gain ratio of about 33.

The normal-mode OTA was dead after wake-up
   Its tail node charged from a net 1.4 uA, so it took about 1 us to work. The fold nodes are now
   pulled to vcc and the cascodes cut while the loop is held, and the reference diodes are short
   devices at eight times the current.

The injection sink fell short when cold
   A 30 uA PTAT sink reached only -25 uA at -20 C. The sink is 40 uA.

Power-down operating points did not converge
   With every device off, ngspice found no operating point for the loop's nodes. Design decks use
   ``rshunt=1e12``, which changes the figures by picoamperes.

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
