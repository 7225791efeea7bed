Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, working from the
specification and the plan alone, by hand calculation. A second reading of the plan added three
cases (9 to 11). Each finding below was fixed in the plan and is carried by the design. The last
column names what covers it in this project.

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
     - The fault plants CB ten times too large (50 pF), below the fast crossover.
     - fault against loop_pm_fast (not planted yet, listed in signoff/pending)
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
     - The wake bench also takes the settled normal-mode offset of the same sample, 4 us after
       ready, and reports the larger magnitude.
     - rows offset, offset_mc
   * - 11
     - Photocurrent returned to vcc in power-down is subtracted from the supply current, so up to
       25 uA of leakage could pass.
     - hides a pd_current miss
     - The pd bench takes the current leaving the lane's ground pin, which is the supply current
       plus the returned photocurrent.
     - row pd_current
