========================================
kakora 25 Gb/s optical receive front end
========================================

kakora is the receive front end of one lane of a 25 Gb/s NRZ optical link in IHP SG13G2. It takes
the current of a germanium photodiode on a face-to-face bonded photonic die and drives a 100 ohm
differential load. It powers down between bursts, and a wake-up sequencer brings it back to a
settled output offset in a fixed number of clock cycles.

.. image:: datasheet_blocks.png

The input stage is a fully differential shunt-feedback TIA on an npn13G2 pair. The photodiode drives
one base, and a 5.9 pF cap_cmim (CB) AC-grounds the other, so the differential transimpedance is
close to 2RF (RF = 1.06 kohm) at the bandwidth of one half-circuit. CB returns to a follower of the
TIA outputs' common mode rather than to ground, and the TIA's loads run from a 30 ohm, 3 pF local
supply, so ripple on vcc reaches both inputs alike and the TIA does not turn it into signal. A
clamp on the signal-side follower output takes the photocurrent to ground in power-down and while
the bias starts, so the input stays below vcc for a photodiode whose cathode sits at vcc. A
Cherry-Hooper stage, a post-amplifier whose capacitive peaking is set by a 3-bit trim, and a 50 ohm
back-terminated buffer follow. A type-1 offset loop senses the output through an RC low-pass and an
OTA, and injects current at the TIA's AC-grounded input, so the loop also cancels the photocurrent's
mean. A bias block with a delta-VBE reference on rsil feeds every stage, so gain and load drops
track the rsil loads. Six level shifters carry the vddd control levels to vcc.

Features
========

The figures are from the characteristics table below.

- 75.8 to 78.8 dBohm midband transimpedance and 15.9 GHz or more of bandwidth at the selected
  trim code, over the corners below
- about 1 uA rms input-referred noise from 10 MHz to 20 GHz, and at most 1.30 uA input-referred
  for 10 mV of ripple on vcc from 10 MHz to 10 GHz
- 59.5 mW at tt; power-down current below a microampere, and wake to ready in 28 clock cycles
  of 100 MHz
- the input stays below vcc in power-down, at wake-up and with data, at 0 to 100 uA of photocurrent
- offset loop in two modes, fast for settling and slow for data, with 0 to 50 uA of mean photocurrent
- drawn TIA and Cherry-Hooper cells (common-centroid input quad, interleaved feedback resistors),
  and a routed sequencer

Pins
====

The lane (``kakora_lane``) and its sequencer (``kakora_seq``) are delivered as two cells. The
sequencer's pd, pre and fast drive the lane's inputs of the same names through standard-cell
buffers on vddd.

.. list-table::
   :header-rows: 1

   * - Pin
     - Cell
     - Direction
     - Description
   * - in
     - kakora_lane
     - input
     - photocurrent, flowing into the pin; the photodiode's anode side
   * - outp, outn
     - kakora_lane
     - output
     - differential output, 50 ohm back-terminated on each side, DC coupled
   * - pd
     - kakora_lane
     - input, vddd
     - power-down, active high
   * - pre
     - kakora_lane
     - input, vddd
     - precharge of CB and hold of the offset integrator, active high
   * - fast
     - kakora_lane
     - input, vddd
     - fast-settle mode of the offset loop, active high
   * - trim0, trim1, trim2
     - kakora_lane
     - input, vddd
     - peaking code, trim0 the least significant bit; static
   * - vcc
     - kakora_lane
     - supply
     - 2.5 V analog supply
   * - vddd
     - both
     - supply
     - 1.2 V logic supply of the sequencer and the level shifters' inputs
   * - gnd
     - both
     - ground
     -
   * - clk
     - kakora_seq
     - input
     - 100 MHz clock
   * - rst_n
     - kakora_seq
     - input
     - asynchronous reset, active low; forces the power-down outputs at once
   * - wake
     - kakora_seq
     - input, asynchronous
     - wake request, high for as long as the lane is to be on
   * - ready
     - kakora_seq
     - output
     - the lane is settled and its offset loop is in the slow mode

Operating conditions
====================

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - vcc
     - 2.375
     - 2.5
     - 2.625
     - V
   * - vddd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Junction temperature
     - -20
     - 27
     - 85
     - C
   * - Photodiode capacitance, junction and 3-D interconnect
     -
     - 19
     -
     - fF
   * - Mean photocurrent
     - 0
     - 20
     - 50
     - uA
   * - Data current, peak to peak
     -
     - 40
     -
     - uA
   * - Load, differential, with 100 fF from each output to ground
     -
     - 100
     -
     - ohm
   * - Sequencer clock
     -
     - 100
     -
     - MHz

The corners below are tt (typical, 2.5 V, 27 C), ss_hot and ss_cold (slow transistors and
worst-case rsil, cap_cmim and HBT, 2.375 V, 85 C and -20 C), and ff_hot and ff_cold (fast transistors
and best-case passives, 2.625 V, 85 C and -20 C). ``make crossed`` runs the crossings of supply,
temperature, transistors and passives that these leave out; doc/crossed.rst records its results.

Electrical characteristics
==========================

Every figure in the table comes from one ``signoff run`` of the lane's configuration at the five
corners, named in the table's first line. The lane runs with every analog block as transistors: the
TIA and Cherry-Hooper stage extracted from their layouts (capacitance only), the other five cells as
schematics with estimated wire loads. Rows marked model come from the model below, fitted to block
runs at the same corner. Min and max are over the five corners; typ is tt. The trim rows are the
code that the trim procedure selected at each corner.

.. include:: datasheet_table.rst

The same run judges every row of the specification; its verdict and the items still open are in
the README.

Frequency response
------------------

The transimpedance at the selected code, from the ac bench at each corner. Below about 50 MHz the
transimpedance falls by about 6 dB: CB's shelf, where the unused input is no longer AC-grounded,
and the shelves of the stages' self-heating. The plot is ngspice's .ac, whose self-heating below
about 30 MHz has the wrong sign: with the electrothermal part taken from a transient, as the stab
bench and the model take it, the front end's gain below 20 MHz is 1.20 to 1.47 times higher over the corners.
The sweep starts at 1 MHz, above the offset loop's crossover (about 200 kHz), below which the loop
takes out the response.

.. image:: datasheet_response.png

Eye
---

The eye bench runs the lane with a 25 Gb/s PRBS-7 current of 40 uA peak to peak, 10 ps edges, on
its mean of 20.16 uA, and reads the eye over the two pattern periods after a first one. The left
eye is at tt, the right one at the corner with the smallest eye.

.. image:: datasheet_eye.png

Noise
-----

The input-referred noise density, the output noise from .noise over the transimpedance, at each
corner. The bump near 40 MHz is CB's node; above 5 GHz the input capacitance's share rises.
ngspice's devices are silent in a transient, so the eye is noiseless, and the bit error ratio below
combines the eye with this noise through the model.

.. image:: datasheet_noise.png

Model and sensitivity
=====================

kakora/model.py describes the lane by its equations: each stage as gain, zeros, poles and a delay,
fitted to a run of that stage alone into its real load; the TIA with its CB shelf; the
input-referred noise density of each stage; and the offset loop as the front end's transimpedance
from inj to the output times the loop block's transadmittance, in each mode. The block runs are
isothermal, every npn13G2 held at the temperature that self-heating gives it, and the electrothermal
part of each path is added as one zero and one pole, measured from the front end's step with and
without self-heating (the same runs as the stab bench): the in path's on the TIA, the inj path's
on the loop. The model bench (benches/model_*.sp) runs the trim search, the block runs, the lane's
.noise and the transistor eye at the selected code, fits the model and prints its figures at each
corner. The model_loop bench runs the loop's blocks alone for the model's fast crossover.

The buffer's full swing is close to the largest eye, so the model also holds its large-signal
transfer. A degenerated differential pair follows::

   vin = a u + d tanh(u)
   vout = Vfs tanh(u)

where Vfs is the tail current times the load, a is 2kT/q and d is the tail current times the
emitter resistance. With d = 0 this is Vfs tanh(vin / a), and the degeneration keeps the curve
linear further toward full scale. The buffer's model deck sweeps a copy of the buffer at DC
from -0.4 to 0.4 V, with the lane's bias and load, and the three parameters and an input offset are
fitted to it. In both eyes the signal at the buffer's input passes through this curve, scaled to a
small-signal gain of 1, and then through the buffer's linear response, so small signals see the
linear model unchanged.

The model's integrated input noise agrees with the lane's .noise within 5.7%, and its PRBS-7 eye
is 7.4 to 7.9 mV above a transistor eye at four corners and 20.4 mV at ss_hot (the table's CI run).
At ss_hot the TIA peaks about 1 dB near 12 GHz, through the follower that returns CB, and the
model's TIA shape misses that by up to 2 dB between 10 and 30 GHz. Elsewhere most of the
difference is the Cherry-Hooper stage's own compression, which the model keeps linear. That
transistor eye is the model bench's own run, one PRBS-7 period after a warm-up period at a 2 ps
step, which in a hand run at tt came within 0.3 mV of the eye bench's. The model then gives what a
transistor run can't afford: the eye and the level drop over a PRBS-31 run (a million bits around
the pattern's run of 31 ones, with the loop's tail in the pulse response), and the bit error ratio
against the optical modulation amplitude, BER = Q(eye / (2 sigma)), where the eye is the PRBS-31 eye
per unit OMA and sigma the output noise from 10 MHz to 20 GHz. The sensitivity is the OMA at BER
1e-12. It is a small-signal figure, so it takes the PRBS-31 eye without the buffer's limiting. At
the sensitivity's own OMA the limiting closes that eye by only 0.4 to 0.7% in the same runs.

.. image:: datasheet_ber.png

The model's level drop over the PRBS-31 run of 31 ones is 0.37 to 0.64 dB over the corners, against
0.29 to 0.61 dB over 31 identical bits in the droop bench's transient at code 2 (both in the
table). The model used to take the stages' self-heating from .ac, which shows it with the wrong
sign, and then gave 1.49 dB at tt. The design failure notes keep the record.

Wake-up
=======

kakora_seq synchronises wake with two flops and leaves OFF only after the synchronised request has
been high for two cycles in a row, so a pulse shorter than a cycle never wakes the lane. pd falls on
the fourth rising clock edge after wake rises, and ready rises 28 cycles after the wake request
(280 ns at 100 MHz). Dropping wake returns to OFF from any state, pd rising on the third edge.

.. list-table::
   :header-rows: 1

   * - State
     - Cycles
     - pd
     - pre
     - fast
     - ready
   * - OFF
     - until wake
     - 1
     - 0
     - 0
     - 0
   * - BIAS
     - BIAS_CYCLES (5)
     - 0
     - 1
     - 1
     - 0
   * - FAST
     - FAST_CYCLES (16)
     - 0
     - 0
     - 1
     - 0
   * - HOLD
     - HOLD_CYCLES (3)
     - 0
     - 0
     - 0
     - 0
   * - READY
     - until wake drops
     - 0
     - 0
     - 0
     - 1

During BIAS the bias block boosts the offset loop's bias, the post-amplifier and buffer wait until
the Cherry-Hooper stage's bias is up, the TIA's clamp keeps taking the photocurrent, and pre closes a
switch that precharges CB, so the TIA never switches fully. FAST holds the loop at a crossover of
6.0 to 28.9 MHz (at 0 to 50 uA over the corners, the stab bench in the table's CI run) for 160 ns;
HOLD lets the loop settle in the slow mode before ready.

In power-down the bias is off. A copy of the clamp's reference sink keeps a fraction of a
microampere flowing out of CB's lower plate, so the follower that returns CB keeps it near its working voltage however long
the lane stays down. Waking from that settled state (wake_pd bench), the largest collector-base
voltage is 1.055 to 1.137 V over the corners and at most 1.142 V over ten mismatch samples at each,
against 1.040 to 1.137 V on the wake bench, which wakes after 200 ns of power-down (the table's CI
run).

The waveform is the wake bench at tt with 20 uA of mean photocurrent, from the request through
ready:

.. image:: datasheet_wake.png

The sequencer is synthesised and routed by the kit's OpenROAD flow (flow/run.py) on sg13g2 standard
cells with a 100 MHz clock; its slacks at the slow and fast corners with a 5% derate are in the
sequencer's table above. The flow's LVS step fails as installed, so it is not run.

.. image:: kakora_seq_layout.png

Trim
====

The peaking code sets the post-amplifier's capacitive degeneration. kakora/trim.py simulates the
lane's step response (a 2 uA step on the 20 uA mean) at each of the eight codes at the corner's
process, 2.5 V and 27 C, in one ngspice session. From each step it builds the pulse response of one
40 ps bit and finds the worst-case eye (the main cursor less every other cursor's magnitude) that
holds over 4 ps each side of the sampling instant. The code with the largest such eye is selected,
except that codes within 1% of it count as equal, and of those the one with the least overshoot
against the settled level wins. Where no code keeps the eye open over that aperture, the least
closed one is selected and the search says so. The ac, noise, eye and model benches run it before
their own decks. A user runs it on a set of models and cells as the benches do::

    python3 -m kakora.trim benches/ac.sp --header HEADER.spice --netlist CELLS.spice --folder RUN --temp 27

It prints each code's rise time, overshoot and eyes and the code selected, then runs the template at
that code. In the CI run of the table it selected code 1 at tt and at the ff corners and code 3 at
the ss corners, so a part is set to the code that its process gives; the trim pins are static
levels on vddd.

Layout
======

The TIA (15,570 um2) and the Cherry-Hooper stage (3,977 um2, both areas from the sign-off reports of
the drawn cells in the same CI run) are drawn by Magic scripts in layout/, with a common-centroid
quad for each input pair, interleaved feedback resistors and CB as an array of cap_cmim units. The
TIA's local-supply capacitor stands as a third row over CB, and the replica follower beside the
dummy-side follower, with its two resistors over the output lines. Each cell has zero DRC errors
and an LVS match in its own configuration.

.. image:: kakora_tia_layout.png

.. image:: kakora_ch_layout.png

The plots and the characteristics table are made by ``make datasheet`` (doc/datasheet.py) from the
run folders that ``make test`` leaves in build/signoff/kakora.
