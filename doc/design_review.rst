Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, working from the
specification and the plan alone, by hand calculation. A second reading of the plan added three
cases (9 to 11). Each finding below was fixed in the plan and is carried by the design. A review
of the signed-off lane, run under conditions that no row judged, added cases from 23 on; those are
listed as they are mended. The last column names what covers it in this project.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Waking with 20 uA DC, CB rests near vcc - 0.4 V in power-down and drains through RF after
       the bias starts, so the TIA switches for 40 to 100 ns and the offset at ready is 10 to 65 mV.
     - blocks offset
     - A counted BIAS state of 5 cycles before FAST, in which ``pre`` ties inn to the dummy-side
       follower output and the integrator is held. CB is 5 pF. FAST lasts 12 cycles.
     - rows wake, wake_mc, offset, offset_mc (wake bench)
   * - 2
     - A loop with no integrator leaves 72 mV / (1 + Gm Z) of static error, at least 5 mV.
     - blocks offset
     - The loop is type 1. The OTA integrates on a capacitor that sets the injection device.
     - offset_mc, and the loop gain at 10 Hz printed by the stab bench
   * - 3
     - A follower-fed pair sees VBE plus the previous stage's full load drop across its
       collector-base junction, 1.47 V at ss_cold.
     - breaks the 1.2 V rule
     - Collector-to-base coupling by default. The TIA's full load drop stays below 0.23 V at
       ss_cold. The PA is fed from the Cherry-Hooper collectors.
     - rows vcb (wake bench) and vcb_eye
   * - 4
     - With the lane powered down the photocurrent has no path, and ``in`` rises past the rating
       of sg13_hv. Floating tails exceed 1.32 V on sg13_lv devices.
     - breaks the device ratings
     - An sg13_hv PMOS ties each TIA follower output to vcc in power-down. Every tail and follower
       sink is sg13_hv.
     - pd bench: lv_max_v, hv_max_v and in_below_vcc_v
   * - 5
     - Wide sg13_hv sinks take 50 to 170 ns to bias from 0.1 mA references, and their drain
       capacitance lowers the TIA tail impedance.
     - threatens wake, bw
     - The bias block boosts its outputs while ``pre`` is high. HBTs run at 0.5 to 1 mA per
       emitter so the tails keep 0.3 V.
     - rows wake, startup, bw
   * - 6
     - A degenerated PA fed by a follower keeps 0.05 to 0.07 V across its tail at ss_cold.
     - threatens eye at ss_cold
     - The PA is fed from the Cherry-Hooper collectors.
     - row eye at ss_cold
   * - 7
     - The planted fault "CB = 1 pF" moves the CB pole away from both crossovers and can't fail
       loop_pm.
     - a fault that can't be caught
     - The fault was to plant CB ten times too large (50 pF). That fault could not fail
       loop_pm_fast either, and once the TIA is drawn it cannot reach the simulation, so the
       integrating capacitor of the offset loop stands in its place (finding 22 below).
     - fault integrator_cap_10x against loop_fc_fast
   * - 8
     - A PRBS source that starts on a bit settles the loop for 0 or 40 uA, so the eye reads
       about 22 mV low.
     - eye measures a transient
     - The source starts at the pattern mean (20.16 uA). The eye script refuses a waveform whose
       mean is more than 5 mV from zero.
     - eye bench, and the eye script's test on a waveform with a mean offset
   * - 9
     - Bypassing the low-pass resistor alone can't move the crossover from 200 kHz to 5 MHz,
       because the integrator's gain stays the same.
     - blocks offset
     - ``fast`` also raises the integrator's gain, and the low-pass pole moves with it.
     - rows loop_pm, loop_pm_fast (stab bench) and offset
   * - 10
     - The offset window ends 200 ns after ready, before the normal-mode loop settles, so a
       leakage-driven drift during the burst goes unseen.
     - hides an offset miss
     - The wake bench also takes the settled normal-mode offset of the same sample, from the
       closed loop's operating point in normal mode, and reports it as its own figure.
     - rows offset_settled and offset_settled_iin
   * - 11
     - Photocurrent returned to vcc in power-down is subtracted from the supply current, so up to
       25 uA of leakage could pass.
     - hides a pd_current miss
     - The pd bench takes the current leaving the lane's ground pin, which is the supply current
       plus the returned photocurrent.
     - row pd_current

Review of the first landing
---------------------------

The first cut of the lane was read as a designer reads it and simulated block by block at tt,
ss_cold and ff_hot, and the revised plan was then read once more by hand calculation. The numbers
follow that review. Each case below was seen in a simulation or shown by hand, and each is now
covered by a bench or row.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - The TIA's open-loop gain was 1.1 to 1.5, so it gave 60 dBohm against 2RF = 65 dBohm and
       alone set 13.4 GHz at ss_cold.
     - blocks bw
     - The input pair runs at 0.75 mA a side (Nx = 2 in two halves) into 400 ohm rsil loads 1 um
       wide, for an open-loop gain of about 3. RF is 1.06 kohm, so the TIA gives 63.3 to 65.0
       dBohm against 2RF = 66.5 dBohm.
     - row bw at every corner at the selected code; stab prints tia_midband_db
   * - 10
     - Tail currents were PTAT on rppd while every load is rsil, so gain spread 5.2 dB over the
       corners and load drops moved from 0.45 to 0.81 V.
     - costs margin
     - The bias core's resistor is rsil (delta-VBE across rsil), so gm R is constant and every
       load drop scales with absolute temperature alone.
     - midband_db of the ac bench at every corner, in the results table
   * - 11
     - Forward-biased collector-base junctions, up to 0.24 V at DC (Cherry-Hooper input at
       ff_hot) and 0.57 V at wake-up; no row judged forward bias.
     - costs margin
     - Load drops are set so that each stage's drop exceeds the next one's. The Cherry-Hooper
       feedback resistor is 210 ohm, and every signal-path HBT keeps at least 0.066 V reverse at
       DC. The stress script prints the largest forward bias.
     - rows vcb_dc (op bench) and vbc_eye (eye bench); wake-up figures in the failure notes
   * - 12
     - CB's shelf made a 31-bit run droop by about 10%.
     - costs margin
     - CB is 5.9 pF, so the shelf pole is 39 to 58 MHz and a 31-bit run at 25 Gb/s droops by at
       most 0.94 dB.
     - row droop (droop bench)
   * - 13
     - The PA's capacitor bank hung on one emitter, so the half-circuits differed by 16% at
       10 GHz (CM/DM 8.2%).
     - costs margin
     - Each weight is split into two capacitors, one on each emitter, with the switch between
       them and a 50 kohm DC path at each switch node.
     - row cmdm (ac bench)
   * - 14
     - The start-up fault could not fail startup, because the clamp XMCL starts the core alone,
       slowly.
     - a fault that can't be caught
     - The start bench also releases pd with vcc steady and times the bias; the start-up fault is
       aimed at that row. XMCL is recorded as a start-up path.
     - row bias_wake, fault startup_dead
   * - 15
     - The offset loop was simulated at 20 uA only; at 0 uA the fast crossover fell to 3.1 MHz.
     - hides a miss
     - The input DC current is a deck parameter of wake and stab, run at 0 and 50 uA too.
     - rows offset_iin, offset_settled_iin, loop_fc_fast_iin
   * - 16
     - ``make eye`` failed on a fresh clone because the plot needs matplotlib.
     - the first command fails
     - The Makefile makes the venv from requirements.txt; CI calls ``make test``.
     - CI on a clean clone with an empty HOME
   * - 17
     - Every leaf schematic was a grid of symbols joined by labels.
     - can't be reviewed
     - Every leaf cell is drawn with wires, signal left to right.
     - netlists compared device for device before and after the redraw
   * - 18
     - A 1 ns wake glitch across a clock edge gives one cycle of pd low with pre and fast high.
     - a boosted burst from a glitch
     - The sequencer leaves OFF only after the synchronised wake has been high for two cycles in
       a row, and the wake bench releases its reset at 12 ns, between clock edges. The wake-up
       lasts one cycle longer (280.15 ns at tt, from the wake bench).
     - row seq_bench (glitches of 1 to 9.9 ns across an edge, wake high for one and two cycles)
   * - 19
     - A TIA gain of 3 needs a full load drop of 0.45 V or more, against the old 0.23 V rule for
       follower-fed pairs.
     - a target can't be met
     - The rule gives way to the stage's real bound. With a 0.6 V full drop at tt the worst
       collector-base voltage with data is 0.90 V (ss_cold), and in power-down and wake-up 1.15 V.
     - rows vcb and vcb_eye at every corner
   * - 20
     - The CB pole was written as (1 + A)/(2 pi RF CB); it is (1 + 2A)/((1 + A) 2 pi RF CB), and
       a 0.63 dB drop at 25 Gb/s needs the pole at most 15 MHz.
     - a target can't be met
     - The own row is at most 1 dB over 31 bits. The fast crossover must stay between 4 MHz and
       a third of the pole; the shelf pole is fitted from the stab bench's TIA response.
     - rows droop and loop_fc_fast_iin; the pole against the crossover in the failure notes
   * - 21
     - Wake at three input currents and trim searches inside ac, noise and eye would take
       4,500 to 6,400 s of simulation.
     - threatens the CI time
     - The settled offset comes from the closed loop's operating point and the wake run is
       710 ns; the eight codes of a search run in one ngspice session with alterparam.
     - the time that .ci/run prints
   * - 22
     - Once the TIA is drawn, a CB fault in its schematic reaches only the LVS reference.
     - a fault that can't be caught
     - The model-moving fault sits in the offset loop, which stays schematic: the integrating
       capacitor entered ten times too large.
     - rows loop_fc_fast and model_fc_fast, faults integrator_cap_10x and integrator_cap_10x_model

Review of the signed-off lane
-----------------------------

The signed-off lane was run under conditions that no row judged. Each case below was seen in a
simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - npn13G2's self-heating is wrong in .ac below its thermal pole: kakora_front at tt gives
       5720 ohm from DC and 3717 ohm from .ac at 100 kHz, and the stab bench at ff_cold and 50 uA
       reported 83.5 deg of fast-mode margin. The model fitted the same shelf of the wrong sign.
     - loop rows misreported by about 20 deg
     - The stab bench takes the loop gain isothermal at each device's heated temperature and adds
       the electrothermal part measured from the front end's step with and without self-heating.
       The model's blocks take the same view. On it the fast margin at ff_cold and 50 uA is
       48.8 deg and the model's PRBS-31 level drop at tt is 0.73 dB.
     - rows loop_pm, loop_pm_fast, loop_fc_fast and their rows at 0 and 50 uA; loop_step and
       loop_step_fast (closed-loop steps at ff_cold); model_fc_fast; tests/test_loop.py and
       tests/test_model.py
   * - 24
     - The trim selected code 4 at every corner, at 8 to 9.6% step overshoot read against a level
       that already sags on CB's shelf, and left 1.7 GHz unused at ss_cold (bw_stretch 15.93 GHz).
     - stretch row missed by the rule
     - The trim selects on the pulse response that the step gives: the largest worst-case eye held
       over 4 ps each side of the sampling instant, codes within 1% taken as equal and the least
       overshoot among them. With the first TIA it met bw_stretch at every corner (17.23 GHz at
       ss_hot). The supply-rejecting TIA of finding 25 took that back: 15.99 GHz at ss_hot, open
       with its attempts in the design failures.
     - bw_stretch (open in signoff/pending), eye, noise, tests/test_trim.py
   * - 25
     - 10 mV on vcc gave 7 to 9 uA input-referred: CB held the dummy input still while RF carried
       the outputs' ripple to the signal input.
     - a few mV of ripple exceed the noise
     - CB returns to a follower of the outputs' common mode, Q5, and the loads and Q5 run from a
       30 ohm, 3 pF local supply. 0.72 to 1.35 uA over the corners.
     - row psrr (psrr bench)
   * - 26
     - In power-down the photocurrent returned through RF to an output held at vcc, and at
       wake-up it lifted ``in`` up to 0.87 V over vcc, forward biasing the signal path.
     - forward biases the photodiode on every burst
     - A clamp senses ``outn`` and sinks the photocurrent in power-down and while the bias
       starts, its sink held near threshold so that it catches power-down entry. The boosts of
       the post-amplifier and buffer are gone, and both wait for the Cherry-Hooper bias.
     - rows in_over_vcc_pd, in_over_vcc_wake, in_over_vcc_eye and vbc_wake
   * - 27
     - The input pair runs at VCE 1.56 to 1.74 V, over the 1.6 V open-base rating, and the tail
       carried 13% less than its share of the mirror at ss_cold.
     - an undocumented rating case
     - The BVCER case is written down with the base current at every corner. The tail and its
       reference are l = 1 um, 9% short at ss_cold; longer peaks the TIA.
     - the op bench's vce_max_v; the design failures
   * - 28
     - The drawn TIA and Cherry-Hooper stage don't abut, and the 45 um route between them, with the
       pair crossing, is seen by no extraction.
     - the extracted figures miss the path between the cells
     - Open: the cells are redrawn with ports on facing edges when the remaining cells are drawn.
     - signoff/pending (abutment)
   * - 29
     - Power was 74.4 mW at tt: a buffer of 13.2 mA for a swing well above the largest eye, and a
       Cherry-Hooper stage with 38 to 52 GHz of bandwidth.
     - costs efficiency
     - The buffer's tail is 8.0 mA with smaller devices and loads, and the Cherry-Hooper stage's
       output pair 2.1 mA with 300 ohm loads, which pays for the TIA's replica too.
     - own row power_aim (op bench)
   * - 30
     - The README opened with no table of results, and ``signoff sim`` run by hand without the
       venv on the PATH failed at the plot step.
     - a user can't see the figures or run one bench
     - The README opens with the IP, its block diagram and its results table. ``make sim BENCH=eye
       CORNER=ss_cold`` runs one bench at one corner in the project's venv.
     - README; make sim
   * - 31
     - Waking after a long power-down, Q2 saw 1.25 V collector-base at ss_cold, because Q5 had
       emptied CB.
     - breaks the 1.2 V rule
     - M18 holds ``cm`` under Q5 in power-down, so CB keeps most of its charge.
     - rows vcb_pd_wake, vcb_pd_wake_mc
