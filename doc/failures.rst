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

The input overshot vcc in power-down and at wake-up
   The photocurrent returned through RF to the follower output ``outn``, which M5 held at vcc in
   power-down, so ``in`` sat I x RF above vcc there (0.033 V at 20 uA and 0.162 V at 100 uA, pd
   bench at tt). Between ``pdb`` rising and the follower sinks conducting nothing took the
   photocurrent, and it lifted ``in`` until Q1's collector-base junction clamped it: 0.137, 0.567
   and 0.675 V over vcc at 0, 20 and 50 uA, wake bench at tt.

   M5 and M6 are gone. A clamp on ``outn`` now takes the photocurrent to ground whenever the
   followers don't: M11 senses ``outn`` against a reference line that M9 and M10 hold about 1 V
   under vcc, M12 loads it, and M13 sinks from ``outn``. M11 is 80 times wider and a quarter as
   long as M9, so ``outn`` settles 0.20 to 0.35 V under vcc over the corners and ``in`` sits
   I x RF higher. The window is narrow: ``outn`` must stay high enough that Q3, whose base is at
   vcc in power-down, stays off, and low enough that ``in`` stays under vcc at 100 uA. M11's bulk
   is on vcc like M9's, so the body effect cancels. Sensing ``outn`` rather than ``in`` adds
   nothing at the input; the clamp on ``in`` of the first scratch runs cost 0.86 GHz at ss_hot.

   A clamp whose sink starts from a grounded gate engaged 5 ns too late at power-down entry:
   the replica follower Q5 drags CB and the inputs up with the outputs as the sinks stop, and
   ``in`` reached 0.26 V over vcc at tt and 50 uA in scratch runs. While ``pdb`` is high M14
   therefore holds M13's gate at a level near its threshold, set by M15 and M17 at ten times the
   reference current, so M13 already sinks the photocurrent when the followers stop. That costs
   65 uA (ss_cold) to 0.36 mA (ff_hot) of follower current on ``outn`` in normal operation, which
   no input sees. M16 turns the hold leg off in power-down, so the clamp's only standing current
   is M9 and M10's.

   From the pd and wake benches (extracted TIA):

   ========  ===========================  ================================  ===============
   Corner    V(in) - V(vcc), pd bench,    V(in) - V(vcc), wake bench,       pd bench supply
             20 / 100 uA                  0 / 20 / 50 uA                    current
   ========  ===========================  ================================  ===============
   tt        -0.245 / -0.159 V            -0.216 / -0.188 / -0.161 V        0.222 uA
   ss_hot    -0.243 / -0.148 V            -0.210 / -0.186 / -0.157 V        0.156 uA
   ss_cold   -0.178 / -0.085 V            -0.144 / -0.125 / -0.096 V        0.134 uA
   ff_hot    -0.329 / -0.247 V            -0.302 / -0.282 / -0.251 V        0.379 uA
   ff_cold   -0.260 / -0.182 V            -0.229 / -0.202 / -0.178 V        0.340 uA
   ========  ===========================  ================================  ===============

   The wake bench enters power-down after its reset, so its figure covers the entry as well as
   the wake-up. At ss_cold and 100 uA ``in`` keeps 85 mV of margin, the least over the corners.

The CB step distorts a step response
   The high-pass step of CB near 20 to 30 MHz made the settled level of a step response drift, so
   overshoot read high. Overshoot was taken against the level 240 to 340 ps after the step, and is
   now taken against a line fitted to the response from 200 ps after the step to the end of the run
   (see "The trim left bandwidth unused").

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

The post-amplifier and buffer switched ahead of their drivers at wake-up
   While ``pre`` is high the boost legs doubled the post-amplifier's and the buffer's tails, and
   each switched before the stage feeding it had come down from vcc: with the TIA's clamp in
   place, the post-amplifier's input pair was forward biased by 0.56 V from 251 to 257 ns (wake
   bench, tt, 20 uA). Without the boosts the buffer still switched first (0.34 V at tt and 50 uA,
   scratch run). Both boost legs are gone, and MNO3B and MNO4B hold the post-amplifier's and the
   buffer's bias lines down until MSP sees the Cherry-Hooper stage's line up. The TIA's line now
   gets 200 uA (MO1 2:1, M1 twice as wide), so its longer sinks come up in step with the
   Cherry-Hooper stage's: with 100 uA the Cherry-Hooper input pair was 0.31 to 0.33 V forward at
   ff_hot, and held back until the TIA's line was up it reached 1.26 V collector-base (scratch
   runs). From the wake bench (row ``vbc_wake``, extracted TIA):

   =========  ===========================
   Corner     0 / 20 / 50 uA
   =========  ===========================
   tt         0.086 / 0.057 / 0.185 V
   ss_hot     0.074 / 0.038 / 0.165 V
   ss_cold    0.070 / 0.044 / 0.154 V
   ff_hot     0.096 / 0.071 / 0.205 V
   ff_cold    0.089 / 0.063 / 0.205 V
   =========  ===========================

   The largest, at 50 uA, is the buffer's input pair while the offset loop is still pulling the
   chain into balance. The bias wakes in 19 to 28 ns from a pd release (row ``bias_wake``, start
   bench), and the wake-up still takes 280.1 to 280.2 ns.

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
   its active level, so Q2 saw vcc - inn, about 1.25 V at ff_cold. A pull-up M6 on inn then let
   CB rise with c2 (1.15 V). M6 went with the input clamp, because with R6 and R7 between the
   outputs it fed the clamp from vcc through RF; CB's lower plate now follows the outputs through
   Q5, so inn rises with them, and the largest collector-base voltage over the wake bench is the
   bias core's Q2, 1.04 to 1.14 V over the corners.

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
   The fast crossover must stay between 4 MHz and a third of the CB pole at every corner and at 0,
   20 and 50 uA. On the stab bench's heated view it spans 6.48 MHz (ss_hot, 0 uA) to 30.4 MHz
   (ff_cold, 50 uA), while the CB pole, the -3 dB point of the isothermal front end from inj, is
   37.5 to 38.9 MHz at the ss corners, 45 MHz at tt and 55 MHz at the ff corners. The pole over the
   crossover is 1.80 at ff_cold and 50 uA, and under 3 at 8 of the 15 points (stab bench at
   b256d7e, every corner at 0, 20 and 50 uA). The crossover rises 1.4 to 1.8 times from 0 to 50 uA
   because the injection device's transconductance follows its current, and 3.4 times from ss_hot
   to ff_cold at 0 uA, against 1.4 times for the pole. Three attempts, none kept:

   - Injection at 100 uA (sink 40 um, source 100 um), on the .ac view and an earlier layout: the
     spread fell to 3.5 times (4.9 to 16.9 MHz), but the FAST to HOLD step grew and the offset at
     ready at ss_hot and 50 uA rose to 16 mV.
   - Sink and source three times wider (120 uA) and CINT twice as large: 34.6 MHz at tt and 0 uA.
     The larger CINT does not lower the crossover, which sits near the zero that 1/gm(MREP) puts
     in series with CINT (see below), and the larger transconductance raises it.
   - The fast OTA's tail cut from 32 to 18 um: 4.29 MHz at ss_hot and 0 uA, at the 4 MHz limit,
     and 22.3 MHz at ff_cold and 50 uA, the pole over 2.46.

   A degenerated injection source costs the fast OTA its output range. What the window needs is a
   fast crossover that follows the CB pole over the corners and no longer follows the input
   current: a proportional path set by a ratio of matched devices, and an injection
   transconductance that does not scale with the photocurrent.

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

Self-heating acts differently in .ac and in a transient
   npn13G2's self-heating network (selft=1, the kit's default) is wrong in ngspice's .ac below its
   thermal pole. At ff_cold and 50 uA the front end's transresistance from inj to the output is
   6455 ohm from a DC difference and 6452 ohm from a transient step, 4635 ohm with every npn13G2 at
   selft=0 and held at its own heated temperature (dtemp), 4896 ohm at selft=0 and ambient, and
   3429 ohm from .ac at 1 kHz. The electrothermal part raises the low-frequency gain 1.39 times, and
   .ac shows it lowered. So the stab bench's crossovers and margins were reported about 25 deg high
   in fast mode at that corner (83.5 against 48.8 deg), and the model fitted a shelf of the wrong
   sign.

   The stab bench (a command bench, kakora/loop.py) now takes the loop gain from .ac with every
   npn13G2 isothermal at the temperature that the closed loop's heated operating point gives it, and
   multiplies it by the electrothermal part, 1 + (g - 1) / (1 + s tau). g is the ratio of the front
   end's settled step responses from inj with and without self-heating, and tau is fitted to the
   heated step from the isothermal one. tau is not rth x cth (about 5.2 ns): the fit gives 6.2 ns at
   ss_hot, 6.6 ns at tt and 7.15 ns at ff_cold, because the devices' own electrothermal feedback
   slows the thermal pole, and one pole misses the heated step by at most 0.17% of its settled
   value. The CB pole is read on the isothermal front end, since it is an electrical pole.

   The view was held against a closed-loop transient at ff_cold and 50 uA (bench loop_step): the
   injection's answer to a 1 uA step at inj overshoots 19.4% in fast mode, where the view predicts
   19.0% (19.4% from its 48.8 deg margin as a second-order loop), and 16.9% in normal mode against
   15.0% (15.1%). The old .ac view predicted 2.0% and 3.3%.

   The model takes its blocks from the same isothermal runs and adds each path's electrothermal
   part as an exact zero and pole: the inj path's on the injection, the in path's (from a step at
   the photocurrent input) on the TIA. At tt its level drop over the PRBS-31 run of 31 ones is
   0.73 dB, against 0.68 dB from the droop bench's transient, where the .ac view gave 1.49 dB.

The front end's step at ff_cold with no photocurrent
   The open front end of the step deck, fed the closed loop's injection as a fixed current, found no
   operating point at ff_cold and 0 uA: the bias's diode Q1 stalled with its self-heating network.
   The deck now starts from the heated closed loop's own node voltages (.nodeset). The step first
   ran in the deck that also holds the opened loops (1 GH and 1 F), and its transient stopped on a
   timestep too small at ss_cold on the control logic of the normal-mode loop, so the step has a
   deck of its own.

The integrating capacitor sets the fast crossover only in part
   CINT runs from vint to vref, the gate of the diode-connected replica MREP, so 1/gm(MREP) sits in
   series with CINT. In fast mode this puts a zero near gm(MREP) / (2 pi CINT), 10.2 MHz at tt in the
   model's fit of the loop block (model_loop bench), and near the fast crossover the loop is largely
   proportional: T is about Gm(fast OTA) x gm(MINJ) / gm(MREP)
   times the front end's transresistance. With the integrator fault planted (CINT ten times too
   large) the fast crossover falls only to 4.21 MHz at ss_cold and 20 uA (from 11.2 MHz), which
   meets loop_fc_fast there, and to 1.76 MHz at ss_hot, where the row catches it.

Trim and power, third cut
-------------------------

The trim left bandwidth unused
   The trim picked the fastest code with at most 10% step overshoot, read against the level 240 to
   340 ps after the step, which already sags on CB's shelf. It chose code 4 at every corner, and
   bw_stretch was missed at 15.93 GHz (ss_cold) and 15.98 GHz (ss_hot). Codes 4 to 7 give nearly the
   same eye: the pulse response that the step gives has a worst-case opening of 7361, 7400, 7406 and
   7406 ohm at the ss process. The trim now builds that pulse response (the step less itself 40 ps
   later) and takes the opening that holds over 4 ps each side of the best sampling instant, which
   favours the faster codes until their ringing closes the eye. Codes within 1% of the largest
   opening count as equal, and of those the one with the least overshoot against the settled level
   is taken, since more peaking buys less eye than that and costs noise and jitter. It selects code
   4 at tt, 6 at ss and 3 at ff. In the ac bench (``signoff sim``, no mismatch samples) the
   bandwidth is 17.23 GHz at ss_hot and 18.27 GHz at ss_cold, with 1.42 dB and 0.48 dB of peaking.

The lane drew 74.4 mW
   At tt the buffer took 32.9 mW for a 660 mV pp full swing against a largest eye of 349 mV, and the
   Cherry-Hooper stage 15.8 mW for 38 to 52 GHz of bandwidth. The buffer's tail is now 8.6 mA (80
   units of its mirror) with Nx=6 and 5 um wide loads, and its degeneration is 14 ohm so that its
   gain stays near 0.9. The Cherry-Hooper stage's output pair runs at 2.1 mA (20 units) with 3 um
   loads of about 300 ohm, which keep its 0.65 V drop and so the post-amplifier's base level. The
   lane draws 58.3 mW at tt (op bench), with 78.13 dBohm midband (ac bench, 78.06 before). By block,
   from a copy of the op deck with one supply source per block:

   ========================  ======  =====
   Block                     Before  After
   ========================  ======  =====
   TIA                       9.50    9.50
   Cherry-Hooper stage       15.75   10.46
   Post-amplifier            13.57   13.57
   Buffer                    32.94   22.12
   Bias                      1.95    1.95
   Offset loop               0.70    0.70
   Total (mW)                74.42   58.31
   ========================  ======  =====

   The buffer now limits gently on the largest swings: the eye at ss_cold is 241.4 mV at code 6,
   against 253.0 mV for the same code before, and at ff_cold 296.3 mV (eye bench).

A smaller post-amplifier slowed the lane
   A post-amplifier of Nx=2 at 2.1 mA a side, with its load raised to keep its drop, saved 1.1 mA but
   fell to 28 GHz, and the lane to 15.2 GHz at ss_hot and code 6 (a hand deck of the lane's .ac with
   each stage's output, schematic Cherry-Hooper stage). The post-amplifier keeps its 5.4 mA.

The buffer's output common mode moved the fast crossover
   With less tail current the buffer's output common mode rose from vcc - 0.33 V to vcc - 0.22 V, and
   the offset loop's fast crossover at ss_hot and 0 uA fell from 4.49 to 4.25 MHz (stab bench), still
   above its 4 MHz row. A common 13 ohm resistor over both loads restored the drop and 4.47 MHz, but
   with it the lane's operating point failed to converge at ff_hot in the ac and stab decks (gmin and
   source stepping both failed, and the stab deck fell to a transient operating point that ran for
   minutes). Its length moved by a micrometre converged in one deck and not in the other, so the
   resistor was left out.

The narrower loads shorted outp to xn
   With 3 um loads the last segment of R4 sat over the xn track, and its via down to the outp line
   shorted outp to xn (LVS). The loads' inner ends now drop at their own output's column.

The linear model missed the buffer's limiting
   After the power cut the buffer's full swing is 430 mV pp against a largest eye near 350 mV, and
   it limits gently on the largest swings. The model was linear, and its PRBS-7 eye stood 24.7 mV
   above the model bench's own transistor eye at tt, 20.3 mV at ss_cold and 23.3 mV at ff_hot
   (model bench, ``signoff sim`` without mismatch samples, at 953dd5f). Before the cut the CI run
   at 852e249 gave 0.8 to 7.6 mV over the five corners.

   The model now gives the buffer the large-signal transfer of a degenerated pair,
   vin = a u + d tanh(u) and vout = Vfs tanh(u), where Vfs is the tail current times the load, a is
   2kT/q and d is the tail current times the emitter resistance. The buffer's model deck sweeps a
   copy of the buffer at DC, fed the post-amplifier's output levels plus the swept difference, the
   lane buffer's mirror voltage and a 100 ohm load. A sweep of the lane's own buffer would be
   nulled by the offset loop. In both eyes the signal at the buffer's input passes through the
   fitted curve at unit small-signal gain and then through the buffer's linear response. The fit
   over -0.4 to 0.4 V (model bench at 6039298):

   =======  ========  ======  ======  ===========  ===============
   Corner   Vfs (mV)  a (mV)  d (mV)  Worst error  Gain, DC / .ac
   =======  ========  ======  ======  ===========  ===============
   tt       221.5     57.5    179.3   0.26 mV      +0.13%
   ss_cold  188.7     48.9    161.9   0.40 mV      +0.19%
   ff_hot   264.0     68.5    203.5   0.10 mV      +0.07%
   =======  ========  ======  ======  ===========  ===============

   At tt Vfs is 3% above 8.6 mA times 25 ohm, and d over 8.6 mA is 20.8 ohm, the 14 ohm resistor
   and the devices' own emitter resistance. a is 1.07 to 1.08 times 2kT/q at the buffer devices'
   heated temperature in the isothermal cells. The same runs give these PRBS-7 eyes in mV, before
   (953dd5f) and after (6039298):

   =======  ==========  ============  ===========  =================  ================
   Corner   Transistor  Model before  Model after  Difference before  Difference after
   =======  ==========  ============  ===========  =================  ================
   tt       291.4       316.1         300.1        24.7               8.7
   ss_cold  241.2       261.5         249.7        20.3               8.5
   ff_hot   340.1       363.4         346.1        23.3               6.0
   =======  ==========  ============  ===========  =================  ================

   The PRBS-31 eye fell from 274.3 to 264.0 mV at tt, 232.8 to 224.6 mV at ss_cold and 305.5 to
   295.3 mV at ff_hot, and its level drop from 0.70 to 0.62 dB, 0.49 to 0.44 dB and 0.93 to
   0.84 dB. The droop bench's transient gives 0.56 dB at tt (code 2, at cfe8c84).
   The sensitivity is a small-signal figure and keeps the linear eye, so it is unchanged at 15.5,
   14.1 and 17.8 uA. At that OMA the limiting would close the PRBS-31 eye by 0.49%, 0.38% and
   0.59%. The sweep and the limited eyes add about 10 to 16 s a corner, and the bench took 128 to
   152 s a corner against 143 to 147 s before, under a varying load.

   The rest of the difference is upstream. We reran the model bench's transistor eye deck by hand
   at the three corners with the TIA, Cherry-Hooper and post-amplifier outputs saved, and passed
   each of those waveforms through the model's later stages. Across each stage the eye's error
   changes by (mV):

   =======  ===  =============  ===============  ======
   Corner   TIA  Cherry-Hooper  Post-amplifier   Buffer
   =======  ===  =============  ===============  ======
   tt       2.4  6.7            0.4              -0.8
   ss_cold  2.1  7.5            -0.1             -1.0
   ff_hot   2.3  5.6            -0.9             -1.0
   =======  ===  =============  ===============  ======

   The buffer with its limiter is within 1 mV of the transistors. At tt the Cherry-Hooper stage
   gives 2.7% less eye than its small-signal fit and 5.6% less peak-to-peak swing, so it compresses
   its largest swings (its output pair runs at 2.1 mA since the power cut), and the model keeps it
   linear. That part is left open.

Supply and device ratings
-------------------------

Supply ripple became a differential input
   Ripple on vcc moved both TIA loads, so both follower outputs carried it, and RF brought it to
   both inputs. CB held the dummy input at ground while the signal input followed ``outn``, so
   the TIA amplified the difference: 7.44 to 9.20 uA input-referred over the corners (8.18 uA at
   tt, psrr bench, extracted TIA, code 4).

   The two inputs now answer the supply alike. CB returns to ``cm``, the emitter of a third
   follower Q5 whose base ``m`` sits between R6 and R7 (530 ohm each) from ``outn`` and
   ``outp``, so the dummy input carries the outputs' common mode as the signal input does. The
   loads, Q5 and its collector resistor R8 run from ``vccf``, 30 ohm and 3 pF under vcc, which
   takes the ripple off the collectors above about 2 GHz, where the signal input no longer
   follows ``outn`` through RF. The psrr bench (extracted TIA, code chosen by the trim search)
   gives:

   =========  ==============  =========  =====
   Corner     Input-referred  at         Code
   =========  ==============  =========  =====
   tt         0.81 uA         2.40 GHz   1
   ss_hot     0.77 uA         9.55 GHz   3
   ss_cold    0.73 uA         2.29 GHz   3
   ff_hot     0.89 uA         2.63 GHz   1
   ff_cold    1.35 uA         3.63 GHz   1
   =========  ==============  =========  =====

   These are ``signoff sim`` runs at 58d85d8, with the buffer and Cherry-Hooper stage of the power
   cut; the TIA's own runs before that merge gave the same figures within 0.03 uA.

   Three things were tried on the way:

   - The replica's base fed by 10 kohm from each collector gave 1.05 uA at ss_hot, but the
     follower's emitter looked inductive through 5 kohm (about 8 nH against CB) and the lane lost
     1.5 GHz at ss_hot. R6 and R7 from the outputs give it a 265 ohm source: the schematic lane's
     noise at ss_hot and code 4 went from 0.93 to 1.01 uA rms with them, against 1.16 uA with
     10 kohm from the collectors.
   - Q5's collector straight on ``vccf`` put 1.17 V across its collector-base junction and 2.0 V
     from collector to emitter at DC, because its base sits a VBE under the followers' bases.
     R8 takes 0.5 V off both (VCE 1.39 to 1.56 V, op bench corners, operating point of the
     extracted TIA), and C3 (150 fF to ``vccf``) holds the collector still above a few GHz:
     without it the schematic lane lost 1.4 GHz at ss_hot.
   - Lengthening every sink to l = 1 um was not needed once the inputs answer alike; the tail's
     output conductance moves only the common mode then.

   The replica costs transimpedance and some peaking: the lane's midband at ss_hot and code 4
   falls from 77.77 to 77.19 dB, and the trim search picks code 3 rather than 4 at every corner
   (see "The replica peaks the TIA with its outputs' wiring").

   The .ac of this bench is wrong below npn13G2's thermal pole near 30 MHz. A transient of the
   same deck at tt and code 4 (extracted first-cut TIA, 10 mV at 10 MHz on vcc, amplitude fitted
   over 300 to 400 ns) gave 18.75 mV of differential output, against 12.77 mV from the .ac: 2.34
   against 1.60 uA input-referred. The .ac reads low there by a factor of 1.47, as it does for
   the loop gain, so a psrr figure taken below about 30 MHz needs that margin. The largest
   amplitudes, before and after the change, lie above 1 GHz, where a transient agrees with the
   .ac (64.6 against 64.8 mV at 1 GHz, Design review, finding 25).

   The same check on the lane as built, by hand on the psrr deck of the CI run at b5948d5 (tt, code
   1, 10 mV sines on vcc, amplitude fitted after the first 6 ns or 250 ns): at 2.40 GHz, the
   frequency of the largest amplitude, the transient gives 6.107 mV of differential output and the
   .ac 6.107 mV (0.808 uA input-referred); at 10 MHz the transient gives 0.546 mV and the .ac
   0.450 mV, 1.21 times, still far under the largest amplitude.

The input pair runs above its open-base rating
   The input pair's VCE is VBE1 + VBE3 - I x RF whatever the supply, above npn13G2's 1.6 V
   open-base rating at the cold corners and at tt. The base is driven from RF and the follower,
   a low impedance, so this is the BVCER case, and we keep it as such. From the op bench
   (vce_max_v) and an operating point of the lane at 20 uA with the extracted TIA (both halves
   of Q1 together):

   =========  =========  ============  ============  ===============
   Corner     VCE        Collector     Base          Q1 over Q3 beta
   =========  =========  ============  ============  ===============
   tt         1.662 V    0.775 mA      0.418 uA      1852 / 690
   ss_hot     1.567 V    0.661 mA      1.783 uA      371 / 287
   ss_cold    1.743 V    0.653 mA      0.422 uA      1546 / 613
   ff_hot     1.559 V    0.925 mA      0.373 uA      2476 / 859
   ff_cold    1.737 V    0.901 mA      -0.387 uA     reversed / 1778
   =========  =========  ============  ============  ===============

   At ff_cold the avalanche current out of the base exceeds the forward base current. The
   follower and RF sink it, and the pair still works, but the gain and the offset move with it.
   The local supply does not lower VCE: it moves c1, the inputs and the tail together, and comes
   out of the tail's headroom (0.33 V at ss_cold with a 60 mV filter drop). Q5, whose base is
   the 265 ohm node ``m``, runs at 1.39 to 1.56 V (the same operating points), under the rating.

   The tail's own current moved with its headroom too: at l = 0.5 um the tail carried 13.4% less
   than its share of the mirror at ss_cold (0.34 V across it), because sg13_hv_nmos has a soft
   saturation there. The tail and its reference are now l = 1 um at the same W/L, and the tail
   carries 9.1% less at ss_cold (0.33 V), 9.0% at ss_hot, 5.5% at tt and 3.5% at ff_cold
   (operating points of the lane with the TIA's schematic). At l = 2 um it was 5.5% at ss_cold,
   but see "A long tail sink peaks the TIA".

A long tail sink peaks the TIA
   The tail's drain capacitance lifts the TIA's response near 15 GHz, because the TIA is driven
   from one input and its tail is not a virtual ground there. At l = 2 um (300 um wide) the stab
   bench gave tia_peak 1.83 dB at ss_hot with the drawn TIA, against 2 dB allowed; the TIA alone
   (tia bench, schematic, ss_hot) peaked 0.64 dB, against 0.31 dB at l = 1 um and 0.06 dB at
   l = 0.5 um. The tail is drawn at l = 1 um.

The replica peaks the TIA with its outputs' wiring
   The outputs carry some common mode at high frequency, and the replica brings it to the dummy
   input as well. With 16 fF on each output the TIA alone (tia bench, schematic, ss_hot) peaks
   0.79 dB with the replica and 0.22 dB without. The drawn TIA has 22 fF of wiring on ``outn``
   and 16 fF on ``outp``, so R6 and R7 stand over the lines in the channel and Q5 beside Q4,
   which keeps the lines short; R6 and R7 at Q5, 25 um out, gave 2.2 dB. The stab bench now
   gives:

   =========  =========
   Corner     tia_peak
   =========  =========
   tt         0.46 dB
   ss_hot     1.06 dB
   ss_cold    0.04 dB
   ff_hot     1.10 dB
   ff_cold    0.01 dB
   =========  =========

   The trim search sees the overshoot and picks lower codes. With the power cut's buffer and
   Cherry-Hooper stage it picks code 1 at tt and the ff corners and 3 at the ss corners, and the ac
   bench gives 18.27 GHz at tt, 15.99 GHz at ss_hot, 17.27 GHz at ss_cold and 21.5 to 21.6 GHz at ff
   (``signoff sim`` at 58d85d8, extracted TIA and Cherry-Hooper stage, the other cells'
   schematics). Before the merge with the power cut, at a fixed code 4, the lane gave 16.29 against
   15.98 GHz at ss_hot, and 17.49 against 15.93 GHz at ss_cold. The noise at ss_hot is 1.02 uA rms
   at code 3 (noise bench at 58d85d8).
   A capacitor from ``m`` to ground takes the peaking out and halves the ripple at ff_cold, but
   20 fF cost the schematic lane 1.3 GHz at ss_hot, so it was left out.

The supply rejection took back the stretch bandwidth (open)
   With the eye-based trim and the first TIA the lane met bw_stretch at every corner (17.23 GHz at
   ss_hot, code 6). The replica lowers the TIA's gain, loads its outputs through R6 and R7, and
   peaks it, so the lane's eye no longer grows past code 3 at the ss process and the trim keeps the
   gentler code: 15.99 GHz at ss_hot (ac bench, code 3, 0.55 dB of peaking). The runs below were
   made on the ac bench's trim search and deck at ss_hot with the extracted TIA edited by hand, at
   58d85d8:

   - 30 fF and 100 fF from ``m`` to ``vccf``, which take the replica's peaking out of the TIA: the
     trim picks code 6, and the lane gives 15.66 and 15.27 GHz with 1.91 and 1.30 dB of peaking.
   - Half the replica's current (four of M8's eight fingers): code 5, 16.30 GHz, 1.44 dB.
   - R6 and R7 12 um long (about 3.3 kohm) with 100 fF on ``m``: the TIA alone gives 17.4 GHz
     with no peaking (tia bench), but the ripple reaches 4.08 uA at 1.3 GHz (psrr deck at tt).
   - CB returned to ``vccf`` with no replica: 3.84 uA of ripple at 5 GHz.

   The row is a stretch row and gates nothing. It stays open in ``signoff/pending`` until a
   replica that loads the outputs less, or a TIA with more gain, gives both figures.

The model's TIA misses the replica's peaking at ss_hot
   The model describes the TIA with one pair of poles, a real pole, the CB shelf's zero and pole
   and a delay. The TIA's response with the replica rises 1 dB near 12 GHz and then falls 18 dB by
   30 GHz at ss_hot, and that shape misfits by 0.7 to 2 dB between 10 and 30 GHz. At ss_hot the
   model's PRBS-7 eye is 19.3 mV above its transistor eye, against 7.0 to 8.5 mV at the other
   corners (model bench at 58d85d8). Two pole pairs, started from several guesses, collapsed to
   one in the fit. The TIA's input noise density climbs with the same roll-off above 20 GHz,
   which the density's shape can't follow, so its fit now covers the noise band alone (10 MHz to
   20 GHz): model_noise is 1.2 to 5.7% over the corners, where fitting up to 40 GHz gave 11.3% at
   tt.

The eye's operating point met a singular matrix at ss_cold
   With the replica's TIA, the first iteration of the eye deck's operating point at ss_cold found a
   singular matrix on a node between two segments of a TIA load, and gmin stepping then solved it.
   The trim script counts the warning as a failed run. The eye deck now shunts every node with
   1 Tohm, as the stab, pd and step decks do, and the eye at ss_cold is 217.5 mV.

The replica lifted the power over its aim
   The replica's follower takes 0.8 mA and the TIA's bias line 200 uA, so the lane drew 61.1 mW at
   tt (op bench at ae84638) against the 60 mW aim. The buffer's tail is now 74 units of its mirror,
   8.0 mA, for a 400 mV pp full swing against a largest eye of 318.1 mV (ff_hot, eye bench in the
   CI run at b5948d5), and the lane draws 59.5 mW (op bench at 58d85d8 and in that CI run).

Power-down
----------

A long power-down emptied CB
   In power-down the bias is off and M8 no longer holds CB's lower plate ``cm``. Q5's base sits at
   the outputs' level, 2.17 V at ss_cold, and its forward current lifts ``cm`` towards it over
   milliseconds to seconds, so CB loses the 0.9 V that it holds in operation. When pd falls, M8
   pulls ``cm`` down 1.2 V within about 7 ns, faster than the precharge switch M7 and RF can
   recharge CB, and CB carries ``inn`` down to 1.05 V while Q2 is off and ``c2`` is still at
   ``vccf``. The wake bench could not see it, because its operating point is in normal mode and it
   wakes after 200 ns of power-down, when CB still holds its charge.

   The wake_pd bench starts from the operating point with pd held high, the lane settled in
   power-down. A copy of the deck without shunts gave 1.248 V at ss_cold, with ``cm`` at 2.162 V
   against 2.174 V on ``inn``, but 5 of 10 mismatch samples found no operating point; with 10 and
   100 Tohm shunts the ss_cold and ff_cold points failed in turn. With 1 Tohm every point converges,
   as in the pd bench, but the shunts hold ``cm`` at 1.737 V at ss_cold, so the bench's figures
   before the fix understate the fault.

   M18, a copy of the clamp's reference sink M10 with its gate on ``r``, now draws 0.13 uA (ss_cold)
   to 0.34 uA (ff_cold) from ``cm`` at all times: the rise in the pd bench's supply current over the
   clamp's table above, at 2627ea7 (tt 0.219, ss_hot 0.147 and ff_hot 0.311 uA). M10 carries the
   same, since both see about the same drain voltage in power-down. In power-down M18 keeps Q5
   conducting, so ``cm`` settles that VBE under the outputs and CB keeps about 0.68 of its 0.9 V at
   ss_cold (``cm`` at 1.497 V). The settled state no longer rests on the shunts, and in a copy of
   the deck without them the ss_cold figure and ``cm`` are the same to four digits. Largest
   collector-base voltage on the wake_pd bench, nominal and over ten mismatch samples (``signoff
   sim`` at c0c3d3d before and at e1633e5 with M18, extracted TIA and Cherry-Hooper stage):

   =========  ==========================  ==========================
   Corner     Before                      With M18
   =========  ==========================  ==========================
   tt         1.185 V, up to 1.200 V      1.093 V, up to 1.099 V
   ss_hot     1.148 V, up to 1.165 V      1.055 V, up to 1.065 V
   ss_cold    1.224 V, up to 1.240 V      1.099 V, up to 1.108 V
   ff_hot     1.136 V, up to 1.143 V      1.137 V, up to 1.142 V
   ff_cold    1.197 V, up to 1.210 V      1.131 V, up to 1.138 V
   =========  ==========================  ==========================

   Before the fix every sample at ss_cold and 6 of 10 at ff_cold were over 1.2 V. With M18 the
   largest figure at tt and ff_cold is the bias core's Q2 rather than the input pair, as it was at
   ff_hot before. On this bench the lane wakes in 280.1 to 280.2 ns and its offset within 100 ns of
   ready is 0.23 to 1.81 mV. The power-down current at ff_hot rises from 0.378 uA (CI run at
   b5948d5) to 0.690 uA (pd bench at e1633e5). A wake after a power-down of intermediate length
   starts with CB between its working voltage and the settled one. The two ends are run (wake and
   wake_pd benches), and the lengths between them are not.

   M18's gate capacitance hangs on r, which carries a share of the supply ripple, and M11 couples
   the difference between r and ``outn`` into ``outn``. The ripple at ss_hot rose from 0.77 uA
   (``signoff sim`` at 58d85d8, the ripple table above) to 1.03 uA at 9.55 GHz (CI run at 275b883),
   under the psrr row's 2 uA and the 1.30 uA of ff_cold. The same loading moves the TIA alone at
   ss_hot from 18.9 to 18.7 GHz (tia_bw, CI runs at b5948d5 and 275b883) and the lane from 15.99 to
   15.89 GHz (bw_stretch, open). A 13.6 kohm rhigh between r and M18's gate, drawn with DRC clean
   and LVS matched in a scratch copy, took the ripple at ss_hot back to 0.75 uA (psrr bench) and the
   bandwidth to 15.91 GHz (ac bench). With it, though, the stab bench's heated step at ss_hot and no
   photocurrent found its operating point only by source stepping, and the step then drifted by 4%
   between 27 and 150 ns and failed its settling check, where the copies without the resistor
   settle. The resistor was left out.

   In scratch runs on the TIA's schematic M18 at four times M10's width gave 1.063 V at ss_cold and
   1.134 V at ff_cold, against 1.094 and 1.134 V at M10's width. The ff_cold figure is the bias
   core's Q2 in both, so M18 copies M10 one to one.
