Crossed corners
===============

The five locked corners move process, supply, temperature and the passives together. We also ran
each block's shortest bench once at the crossings that the specification's ranges allow, with
``make crossed`` (sweeps/crossed.toml), outside CI:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Passives
     - vcc
     - Temperature
   * - ss_high_cold
     - ss, HBT wcs
     - wcs
     - 2.625 V
     - -20 C
   * - ff_low_hot
     - ff, HBT bcs
     - bcs
     - 2.375 V
     - 85 C
   * - slow_dev_fast_rc_hot
     - ss, HBT wcs
     - bcs
     - 2.375 V
     - 85 C
   * - fast_dev_slow_rc_cold
     - ff, HBT bcs
     - wcs
     - 2.625 V
     - -20 C

The benches were op, ac (with its trim search), stab (at 0, 20 and 50 uA), start, droop and pd,
on the design at commit dc85c99 with the TIA and the Cherry-Hooper stage extracted. Every row that
these benches judge was met, except the stretch row bw_stretch at ss_high_cold. The pd bench at
ff_low_hot first failed to find its operating point, so its deck now shunts every node to ground
with 1 Tohm; the rerun gave 0.021 uA. The longer eye and wake benches were not run at the
crossings.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_high_cold
     - ff_low_hot
     - slow_dev_fast_rc_hot
     - fast_dev_slow_rc_cold
   * - selected code
     - 4
     - 4
     - 6
     - 3
   * - midband (dBohm)
     - 76.95
     - 78.69
     - 75.06
     - 80.79
   * - bandwidth (GHz)
     - 16.33
     - 21.33
     - 18.52
     - 18.92
   * - power (mW)
     - 69.6
     - 80.3
     - 79.9
     - 69.3
   * - smallest DC collector-base voltage (V)
     - 0.068
     - 0.084
     - 0.087
     - 0.067
   * - fast crossover at 0, 20, 50 uA (MHz)
     - 5.4, 7.2, 9.7
     - 10.0, 13.0, 17.3
     - 5.2, 6.3, 7.8
     - 10.7, 15.0, 20.1
   * - normal-mode phase margin, least (deg)
     - 72.2
     - 71.0
     - 78.3
     - 62.9
   * - fast-mode phase margin, least (deg)
     - 91.5
     - 86.0
     - 95.3
     - 72.8
   * - TIA and Cherry-Hooper peaking (dB)
     - 0.01, 0.55
     - 0.29, 1.01
     - 0.28, 0.58
     - 0.01, 1.00
   * - bias wake from pd (ns)
     - 19.6
     - 20.0
     - 21.6
     - 17.2
   * - droop over 31 bits (dB)
     - 0.47
     - 0.97
     - 0.99
     - 0.41
   * - power-down current (uA)
     - 0.0003
     - 0.021
     - 0.001
     - 0.0008

The passives against the transistors are what the locked corners miss. Fast transistors with slow
passives give the largest gain and the highest fast crossover (20.1 MHz at 50 uA) against a low CB
pole, so the fast-mode phase margin falls to 72.8 deg there. Slow transistors with fast passives
give the least gain and push the droop to 0.99 dB, the closest any corner comes to its 1 dB row.
The trim search answers the crossing, choosing code 6 and code 3 there against code 4 at the
locked corners.
