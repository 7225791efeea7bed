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

The TIA's headroom rule limited its gain
   Keeping the TIA's full load drop below 0.23 V at ss_cold, so that the follower-fed
   Cherry-Hooper pair stays below 1.2 V collector-base when switched, capped the TIA's open-loop
   gain near 1.5, and the TIA gave 60 dBohm. That rule was stricter than the stage's real bound
   (the follower's VBE plus the previous full drop less the smallest own drop). The TIA now runs
   a 0.6 V full drop at tt for an open-loop gain of about 3, and the Cherry-Hooper feedback
   resistor was cut from 317 to 210 ohm so that the stage's gain and its input's collector-base
   margin follow.

Wide sinks peak the split-tail stages
   The drain capacitance of wide sg13_hv sinks (about 0.85 fF/um) on split tails raised the gain
   gradually from 300 MHz up, and every trim code overshot by 17 to 30%. The post-amplifier now
   has narrow sinks at high overdrive and the buffer a common tail.

Vcb of the Cherry-Hooper input at hot corners
   With data at ss_hot the Cherry-Hooper input transistor was forward biased by 0.17 to 0.25 V
   collector-base, and by 0.24 V at DC at ff_hot, because the bias was PTAT on rppd and the drop
   across its 317 ohm feedback resistor grew with rsil's temperature coefficient. With the bias on
   rsil and a 210 ohm feedback resistor every signal-path HBT keeps at least 0.066 V reverse at
   DC (row vcb_dc).

The input overshoots vcc at wake-up (open)
   The photocurrent returns through RF to the follower output ``outn``, which M5 holds at vcc in
   power-down, so ``in`` sits I x RF above vcc there. Between ``pdb`` rising and the follower sinks
   conducting, nothing takes the photocurrent, so it lifts ``in`` until Q1's collector-base
   junction clamps it. The wake bench at tt (extracted TIA, rows ``in_over_vcc_wake`` and
   ``vbc_wake``) gives:

   ==========  ==================  =================================
   Input DC    V(in) - V(vcc)      forward base-collector, wake-up
   ==========  ==================  =================================
   0 uA        0.137 V             0.567 V
   20 uA       0.567 V             0.568 V
   50 uA       0.675 V             0.674 V
   ==========  ==================  =================================

   The pd bench at tt gives 0.033 V at 20 uA and 0.162 V at 100 uA (row ``in_over_vcc_pd``), and
   its supply current goes negative by the photocurrent (``lit_ua`` -100 uA at 100 uA), because
   the photocurrent flows back into vcc.

   The photocurrent must reach ground with ``in`` inside [vcc - 0.45 V, vcc]: higher forward
   biases the photodiode, lower lets Q3 (base at c1, at vcc) conduct from vcc. A passive PMOS
   clamp from ``in`` to ground with its gate on a vcc-referenced diode can't span 0 to 100 uA
   within that window without 20 um or more of PMOS on ``in``, and in the dark it let Q3 feed
   5.5 uA through it at ff_hot. We therefore drew up an active clamp in scratch decks (schematic
   TIA in the lane, not yet in the cell): a PMOS diode and a long NMOS diode in series across the
   local supply set a gate line 1 V below it for about 0.2 to 0.55 uA; a 4.8 um sense PMOS from
   ``in`` on that line drives a 2 um NMOS sink from ``in`` to ground, with 100 kohm and 25 fF
   from its gate for stability; its gate is held low once ``pre`` has fallen, so the clamp can
   never pull on ``in`` in normal operation. M5 goes. Its figures from those scratch runs:

   - pd bench: ``in`` 0.107 to 0.159 V below vcc at 20 and 100 uA over the five corners, supply
     current 0.22 to 0.85 uA (0.85 uA at ff_hot and 100 uA), none of the photocurrent returned;
   - wake bench at tt and 20 uA: ``in`` stays 0.095 V below vcc from the wake request on, the
     offset at ready is 0.78 mV and wake-up takes 280.15 ns;
   - at power-down entry the sinks stop before the clamp engages, and ``in`` still peaks 0.16 V
     above vcc for a few nanoseconds;
   - the forward bias during wake-up is then the post-amplifier's input pair, 0.56 V from 251 to
     257 ns at tt and 20 uA, which the TIA's input does not cause.

   The clamp costs 0.86 GHz of bandwidth at ss_hot on the schematic TIA (14.70 to 13.84 GHz,
   code 4). It is not in the cell or its layout yet, so the rows stay open.

The CB step distorts a step response
   The high-pass step of CB near 20 to 30 MHz made the settled level of a step response drift, so
   overshoot read high. Overshoot is taken against the level 240 to 340 ps after the step.

Bias
----

The PTAT current on rppd let gain and drops follow rsil
   rsil's temperature coefficient (about +3100 ppm/K) cancels a delta-VBE slope, so the first
   cut moved the core's resistor to rppd to get a PTAT current. The loads are rsil, so I x R then
   followed rsil's coefficient and corner: 5.2 dB of gain spread and load drops from 0.45 to
   0.81 V. The core's resistor is rsil again, on purpose: the current is nearly flat over
   temperature, gm x R is constant and each drop scales with absolute temperature only.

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

Signal path, second cut
-----------------------

The boost line floated at DC
   With pre low the boost switch is off and the line ``bst`` was held only by subthreshold
   leakage, so the lane's operating point failed at the ss process and 27 C (and the trim search,
   which runs there, needed a shunt on every node). MBOFF ties ``bst`` to the mirror gate while
   pre is low.

CB was precharged at the boosted level
   The boost doubled the TIA's tail while pre tied inn to the follower output, so CB came up
   0.2 V low. When pre fell the input pair switched and Q2 reached 1.21 V collector-base (1.27 V
   at ff_cold). The TIA has no boost leg now; its small sinks bias within the 50 ns of BIAS.

The boosted Cherry-Hooper stage stressed the PA
   While the TIA is still unbalanced early in BIAS the Cherry-Hooper stage is fully switched, and
   with its currents doubled its low output fell to 1.24 V while the PA's off collector sat at
   2.44 V, 1.20 V collector-base at ff_hot. The Cherry-Hooper stage has no boost leg either.

Power-down entry lifts c2 before CB
   At power-down entry the tail stops within 0.5 ns and c2 rises to vcc while CB holds inn at
   its active level, so Q2 saw vcc - inn, about 1.25 V at ff_cold. The pull-up M6 now holds inn
   itself rather than outp, at twice M5's width, so CB rises with c2 and the peak is 1.15 V. Until R4
   catches up, Q4's emitter sits up to 0.8 V above its base for about 2 ns, which no row judges.

The loop sweep read exactly zero current
   Above about 200 MHz the stab bench's return current through the 1 F capacitor rounds to zero
   at some points, and db() fails (seen at ss_cold). The loop sweep ends at 100 MHz, far above
   both crossovers.

Operating points that failed at the default gmin
   With no photocurrent at ss_cold the stab bench's operating point failed at the default gmin
   and fell back to a transient operating point that ran for minutes, and with the extracted TIA
   the pd bench failed the same way at tt and ss_cold, and at a crossed corner (ff process at
   2.375 V and 85 C) with gmin raised to 1e-11. Both decks now shunt every node to ground with
   1 Tohm. The shunts add about 1.4 nA to the power-down current at ff_hot (0.02496 against
   0.02359 uA). The stab bench also needs gmin at 1 nS: with the shunts alone its operating point
   still failed at ss_cold in the copy with the planted integrator fault. Its crossovers and
   phase margins at ss_cold are unchanged to four digits.

FAST was too short at 50 uA
   At ss_hot and 50 uA the error after precharge is about 440 mV, and after 12 FAST cycles
   9 mV was left, so the offset at ready was 15.5 mV. FAST now lasts 16 cycles and wake-up takes
   270 ns.

The fast crossover against the CB pole (open)
   The fast crossover must stay between 4 MHz and a third of the CB pole. On the extracted TIA
   it spans 4.49 MHz (ss_hot, 0 uA) to 20.75 MHz (ff_cold, 50 uA), while the shelf pole fitted
   from the stab bench's TIA response is 39.1 MHz at ss_hot, 46.4 MHz at tt and 57.5 MHz at
   ff_cold, so at the ff corners and 50 uA the crossover is the pole over 2.8 to 2.9. The
   crossover rises 1.75 times from 0 to 50 uA because the injection device's transconductance
   follows its current. Running the injection at 100 uA (sink 40 um, source 100 um) cut the
   spread to 3.5 times and met the window (4.9 to 16.9 MHz on an earlier layout), but its larger
   transconductance raised the FAST to HOLD step, and the offset at ready at ss_hot and 50 uA
   rose to 16 mV, so that change was taken back. A degenerated injection source costs the fast
   OTA its output range.

Folded resistors read high after extraction
   rsil has no bent PCell, so each load is drawn as series segments, and each segment adds its
   own contact resistance, about 9 ohm a segment at 1 um width. The TIA's 400 ohm loads in seven
   segments extracted at 455 ohm, which raised the TIA's full drop until Q2 reached 1.2 V
   collector-base at power-down entry at ff_hot. They are now three segments of 18 um (about
   405 ohm extracted). LVS compares drawn lengths, so the schematic keeps the drawn length and the
   extracted netlist carries the real value. A segment length must also be a whole micrometre or
   the PCell rounds it (a 56 um load in five segments came out 55 um).

The clamp XMCL is a start-up path
   XMCL, which clamps Q2's collector-base while the mirror gates discharge, also starts the core
   on its own, slowly: with the start-up device dead the core starts in 300 to 400 ns through
   XMCL. The start bench therefore times the bias from a pd release (row bias_wake), where the
   dead start-up device shows.

Model and sequencer
-------------------

A wake glitch across a clock edge burst the lane awake
   A 1 ns wake request across a clock edge gave one 10 ns cycle of pd low with pre and fast high,
   a boosted burst with no wake-up behind it. The synchroniser passed one sample, and OFF was left
   on it. The sequencer now leaves OFF only after the synchronised wake has been high for two
   cycles in a row, so wake-up lasts one cycle longer (280.15 ns at tt in the wake bench), and the
   wake bench releases its reset at 12 ns, between clock edges, where it used to race the edge at
   15 ns. The sequencer's testbench checks glitches of 1 to 9.9 ns each way across an edge.

Seven lane copies in one deck took a minute for each operating point
   The model's block runs first sat in one deck with seven copies of the lane. ngspice solved the
   operating point again for each of the seven analyses, and with seven copies each solution fell
   to gmin stepping and took 24 to 62 s, about 220 s in all at tt. One deck for each block (the
   whole lane, each stage alone, the loop opened) solves each operating point in 1 to 2 s, and all
   block runs together take about 40 s.

Self-heating acts differently in .ac and in a transient (open)
   The model's level drop over the PRBS-31 run of 31 ones is about 1.5 dB at tt, against 0.68 dB at
   tt and at most 0.94 dB over the corners in the droop bench, which is a transient. The difference is not the model's fit: a step response
   computed from the lane's own .ac (model_chain at tt, code 4) gives 1.43 dB from the third bit to
   the 31st, the fitted model 1.46 dB, and the droop deck with a 2 uA step on the transistors
   0.92 dB. With self-heating switched off (selft=0 on every npn13G2 instance, in a copy of the
   cells), the .ac gives 1.08 dB and the transient 1.08 dB. So npn13G2's thermal network lowers the
   gain below about 30 MHz by 2.5 dB in .ac (its Rth Cth is about 5 ns), but in a transient it lowers
   the gain from the first bit and lifts it later, the opposite of a shelf. These runs were made by
   hand on scratch copies of the decks and cells, at tt only. Which view matches the silicon is
   not known here. The model keeps the .ac view, which gives the larger drop and a smaller PRBS-31
   eye, so its sensitivity errs on the safe side; the droop row stays on the transient.

Supply and device ratings
-------------------------

Supply ripple became a differential input (open)
   Ripple on vcc moves both TIA loads, so both follower outputs carry it, and RF brings it to
   both inputs. CB held the dummy input at ground while the signal input followed ``outn``, so
   the TIA amplified the difference. The psrr bench (10 mV on vcc, output over the 500 MHz
   transimpedance, selected code 4, extracted TIA) gives:

   =========  ===================  ===========
   Corner     Input-referred       at
   =========  ===================  ===========
   tt         8.18 uA              3.47 GHz
   ss_hot     7.44 uA              6.31 GHz
   ss_cold    7.51 uA              2.63 GHz
   ff_hot     8.99 uA              4.37 GHz
   ff_cold    9.20 uA              2.51 GHz
   =========  ===================  ===========

   At tt the differential output is 12.8 mV at 10 MHz, 56.9 mV at 100 MHz, 64.9 mV at 1 GHz and
   65.3 mV at 5 GHz. In scratch decks at tt (schematic TIA, code 4) we found:

   - A 30 ohm, 20 pF filter on the loads alone leaves 48.4 mV at 100 MHz.
   - CB returned to that filtered supply cuts 10 MHz to 1.2 mV, but the inputs still differ from
     30 to 300 MHz (13 mV at 100 MHz, 1.85 uA at 166 MHz with 20 pF).
   - The rest comes from the tail sink. At 0.35 to 0.5 V its output conductance is about 0.4 mS
     (l = 0.5 um), so the pair's common-mode current follows the ripple on the inputs, and the
     follower outputs carry about 0.9 of the local supply's ripple. With an ideal tail the
     same circuit gives 1.7 mV at 100 MHz. Lengthening the sinks to l = 1 um halves the conductance
     and gives 1.34 uA at tt and 1.71 uA at ss_hot, with 30 ohm and 40 pF.
   - A replica of the output common mode takes that error out: 10 kohm from each collector to a
     node that drives a third follower (Nx = 2, about 0.9 mA, collector on the filtered supply),
     and CB returned to its emitter. With 30 ohm and 3 pF the scratch runs give 1.08 uA at tt,
     1.24 uA at ss_hot, 1.04 uA at ss_cold, 1.12 uA at ff_hot and 1.04 uA at ff_cold, each at
     9.55 GHz, with at most 0.9 mV of output below 1 GHz. The follower's collector must be on the
     filtered supply: on vcc it gives 29 mV at 5 GHz.

   The replica costs noise and bandwidth: at ss_hot, code 4, the schematic lane goes from
   0.93 to 1.16 uA rms and from 17.1 to 15.4 GHz. Most of the noise is the 5 kohm at the replica's
   base; 100 fF from that node to the filtered supply restores 0.95 uA and 16.0 GHz but lets
   1.9 uA of ripple through near 1 GHz. The offset loop also injects 0.26 uA of ripple at 100 MHz and
   2.8 uA at 5 GHz into ``inj`` (tt, 10 mV on vcc). None of this is in the cell yet.

   The .ac of this bench is wrong below npn13G2's thermal pole near 30 MHz. A transient of the
   same deck at tt and code 4 (extracted TIA, 10 mV at 10 MHz on vcc, amplitude fitted over 300
   to 400 ns) gives 18.75 mV of differential output, against 12.77 mV from the .ac: 2.34 against
   1.60 uA input-referred. The .ac reads low there by a factor of 1.47, as it does for the loop
   gain, so a psrr figure taken below about 30 MHz needs that margin. The largest amplitudes,
   before and after, lie above 1 GHz, where a transient agrees with the .ac (64.6 against
   64.8 mV at 1 GHz, Design review, finding 25).

The input pair runs above its open-base rating (open)
   The input pair's VCE is VBE1 + VBE3 - I x RF whatever the supply, above npn13G2's 1.6 V
   open-base rating at the cold corners. The base is driven from RF and the follower, a low
   impedance, so this is the BVCER case. From the op bench (vce_max_v, extracted TIA) and an
   operating point of the schematic lane at 20 uA (both halves of Q1 together):

   =========  =========  ============  ============  ===============
   Corner     VCE        Collector     Base          Q1 over Q3 beta
   =========  =========  ============  ============  ===============
   tt         1.658 V    0.772 mA      0.428 uA      1802 / 704
   ss_hot     1.570 V    0.662 mA      1.771 uA      374 / 284
   ss_cold    1.743 V    0.643 mA      0.410 uA      1568 / 615
   ff_hot     1.553 V    0.936 mA      0.412 uA      2274 / 892
   ff_cold    1.728 V    0.905 mA      -0.344 uA     reversed / 1915
   =========  =========  ============  ============  ===============

   At ff_cold the avalanche current out of the base exceeds the forward base current. The
   follower and RF sink it, and the pair still works, but the gain and the offset move with it.
   A drop in the local supply does not lower VCE. It moves c1, the inputs and the tail together,
   and comes out of the tail's headroom (0.36 V at ss_cold with a 37 mV filter drop). A resistor
   between Q1's collector and the follower's base would take I x R off VCE without touching the
   tail. It was run only on the psrr bench (250 ohm, no change), not for VCE or bandwidth.

