Design failures
===============

Each entry is a failure met while building the column, with its cause and the fix. Figures are
from the schematic, at the corner named, in the block or column bench named.

Conveyor
--------

PMOS reference too weak
   At 2/50 the follower's current-source reference needed 2.7 V of Vsg and the source left
   saturation. The hv PMOS has about a third of the NMOS current factor. We resized the pair to
   12/25 and 5/25.

Mirror device mis-scaled
   The first 6/18 mirror needed 2.6 V of Vsg at 15 uA. Device characterisation caught it before the
   block bench did. The mirror is now 18/6.

Cascode bias did not track temperature
   A triode-replica cascode bias moved the input cascode's margin from +0.27 V at ss_cold to
   -0.12 V at ss_hot at the bottom of the window. Two diode replicas (the cascode replica with its
   bulk on its source) replaced it.

Fixed cascode bias leaves little room over 1.5 to 15 uA
   The two cascode margins add up to about 0.18 V at tt, so the input mirror has 0.078 V at 15 uA
   (tt, beyond its window) and the input cascode 0.064 V at 1.4 uA (ss_hot). The second conveyor's
   cascode bias follows the signal current through a quarter-size leg and a replica stack, which
   removed the limit and made room for the mirror's source resistors.

X impedance limited by the follower's gain
   With a 1 um follower the flipped follower gave 0.76 kohm at DC. L = 3 um brought it to 0.32 kohm.

Y too low at ff_cold
   A weak-inversion follower left Y at 1.16 V with X at 0.4 V. A 2/3 follower in moderate inversion
   kept Y at 1.30 V or more, and cost X impedance at 3 MHz (0.84 to 1.09 kohm at tt). The 4/3
   follower of the first noise attempt takes Y to 1.23 V at ff_cold, still inside the amplifier's
   1.0 to 2.2 V output range with 87 dB of gain there.

Ringing with an ideal load at X
   With only a current source on X the local loop rang near 150 MHz (Q about 3). A 10 kohm rppd and
   0.5 pF MIM snubber on X damps it. With the column line on X there is no ringing either way.

X bias sink instead of local feedback
   A plain follower needs about 20 uA through X to reach 1.5 kohm at 3 MHz (U_T / I at 85 C), and a
   sink of that size at 0.3 V of headroom would take most of the noise budget. We used a flipped
   voltage follower with a 2.2 uA sink. Its X impedance at 3 MHz was 1.09 kohm at tt and 1.27 kohm
   at ss_hot, and is 0.55 and 0.62 kohm with the 4/3 follower and the mirror filter (conveyor_zx).

Read noise over the limit through the X node
   The noise bench gave 818 to 999 uV at tt against 450 uV with the first conveyor. The conveyor's
   white noise at Z was on plan (about 160 nV/rtHz at the gate), but above the loop's unity-gain
   frequency nothing holds X, and the follower's voltage noise (with its current source's noise
   over its gm) drives the 6 pF of column and sense line. The shunt supplies that charging current
   and the mirror copies it to Z. It rises with frequency and is flat after the sampler's pole, so
   most of the sampled noise lay between 1 and 10 MHz, and the held window saw even more of it.

Read noise, first attempt
   A 2.4 pF MIM on the mirror's diode node rolls the copy to Z off near 2 MHz at 10 uA, so the
   line's charging current stays out of Z, and a 4/3 follower doubles the follower's gm at the same
   current. At tt the noise fell to 372, 409 and 535 uV at gates 0, 0.5 and 1 (noise bench, plain
   ngspice at one corner). Gate 1 still misses, and the row stays open. On the way:

   * An RC filter on the output gate alone (10 kohm rppd, 7.8 pF) put the pole near 400 kHz,
     because the diode's own resistance dominates, and settling at tt took 3.55 us.
   * Four times the follower current, with the X sink and the current source raised to match,
     made gate 1 worse (502 against 486 uV): their noise reaches Z directly and the white floor
     rose from 162 to 230 nV/rtHz.
   * A 4.6 pF filter cap gave 458 uV at gate 1, but its pole falls with the diode's gm at the
     bottom of the window, and settling at ss_hot took 2.78 us.

   What is left at gate 1 is mostly the white floor: the mirror devices, MRD, the sampler's bottom
   switch with the bench's 1 kohm VCM source, and the load.

Noise bench read the sampler's bottom plate as signal
   The tracking noise was taken at the top plate alone. With bottom-plate sampling the held value
   is the charge on the cap when the bottom plate opens, so the bottom switch's and the VCM source's
   noise, which the top plate follows above the sampler's pole, is not sampled. The bench now takes
   the noise across the cap (``v(outs,xdut.xsamp.bots)``). On the first attempt's circuit this moved
   gate 1 from 535 to 502 uV at tt and from 644 to 586 uV at ss_hot (``noise`` bench, one corner
   each). The device breakdown (``noise_<group>_uv``) then showed, at ss_hot gate 1, the follower
   278 uV, the mirror's two devices 244 and 192 uV, the follower's current source and its
   reference 164 and 121 uV, MRD 161 uV, the load 137 uV and the X sink 128 uV.

Read noise, second attempt
   The follower carried 2.1 uA at 20 uS, so its own noise and its current source's noise both
   reached X as large voltages. A 16u/3u follower at the same current sits near weak inversion with
   about 60 uS. The X sink went to 3.1 uA at the same time (see the saturated pixel below), which
   adds its own noise. Figures (``noise`` bench at each corner, gates 0, 0.5 and 1): tt 337, 354 and
   459 uV, ss_hot 426, 434 and 555 uV, ff_cold 288, 303 and 385 uV, ss_cold 251, 264 and 354 uV.
   Gate 1 still missed at tt and ss_hot. A 32u follower gave only 4% more at ss_hot, because the
   follower is already near weak inversion, and the follower's current cannot rise without the
   sink's and the current source's noise rising with it.

Read noise, third attempt
   What was left at ss_hot gate 1 was mostly white noise of the mirror, MRD and the load, whose
   sum is about 380 uV over the sampler's bandwidth, and the gain there is 0.58 V/V against 0.74 at
   tt. The mirror cannot be degenerated, because the low-voltage cascode's fixed bias leaves no room
   for a drop that grows with the signal. We bought bandwidth from the settling margin instead:
   sample caps of 34u (1.73 pF) put the time constant at Z at 217 ns at tt and 265 ns at ss_hot. The
   ``noise`` bench gave 269, 280 and 363 uV at tt and 343, 346 and 442 uV at ss_hot, and the
   ``settle`` bench 1.86 us at ss_hot (1.91 us from a saturated row). With 33u caps ss_hot gate 1
   read 454 uV and settling 1.74 us, with 36u caps 420 uV and 2.08 us. The held share is now
   0.1025 for the larger cap. The README's table gives the figures of the final run.

Follower loop margin with the column line on X
   With the line on X the flipped follower's own loop had 38 to 52 degrees of margin at the
   corners, crossing at 11 to 46 MHz, because the line's capacitance put a pole below the crossing
   (``follower`` bench, loop opened at the shunt gate). A 20 fF cap on the loop node alone brought
   the margin up but took the X impedance at 3 MHz to 2.0 kohm, and 0.5 pF took it to 7.6 kohm. A
   750 ohm rppd between the follower and the port X now isolates the line above a few MHz, and 20 fF
   on the loop node keeps the crossing below 42 MHz. The margin is 46.5 to 62 degrees at gates 0
   and 1, and the X impedance at 3 MHz at most 1.43 kohm (schematic, each corner). With the pixel
   off the margin is 43 degrees at tt and 41 degrees at ff_cold on row 0, below the row's 45 degrees
   over the window (``follower`` bench at ``gate=-1.2``).

Follower margin with the pixel off, three attempts
   With MRD off, the shunt carries only the X sink's excess over the follower current, so the
   follower's local loop loses gain and phase at once. The project holds that loop to 45 degrees
   over the window, and with the pixel off row 0 misses it at ff_cold. Three attempts were run
   (schematic, ``follower`` bench at ``gate=-1.2`` and ``noise`` bench at ss_hot gate 1):

   * A 20 fF cap on the loop node with the 750 ohm isolation resistor, 1 uA of excess: 41.8
     degrees at ff_cold (drawn blocks extracted), read noise 442 uV.
   * 1.5 uA of excess: 44.1 degrees at ff_cold, read noise 454 uV, over the binding 450 uV.
   * 2 uA of excess: 46.4 degrees, read noise 465 uV.

   A larger excess needs a stronger sink, and the shunt supplies whatever current the sink draws,
   so the sink's noise current passes through the mirror to Z. The margin is bought with read
   noise, which binds. The excess stays at
   1 uA. The drain loop around the follower keeps 73 degrees or more with the pixel off, and
   settling from a saturated row is met, so the row stands unmet in ``signoff/pending`` with its
   best figure.

Read noise over the limit at the passive crossing
   With bcs passives at ss and 85 C the sampler's time constant at Z is 181 ns against 265 ns with
   wcs, so the noise bandwidth is 46% wider. The first conveyor read 555 uV there and 491 uV at
   ff_hot_3v0 (``noise`` at gate 1, one held window counted), against 450 uV. The crossings record
   had run only the block benches, so it showed no failure. Counting the held window of both
   samples took ss_hot_bcs to 568 uV and the locked ss_hot to 451 uV. The second conveyor below
   is the fix, and the noise and settling benches are now part of ``make crossings``.

Second conveyor, noise at ss_hot_bcs
   Figures are from the ``noise`` bench at ss_hot_bcs, gate 1, schematic, both held windows
   counted. The changes were reviewed before the first run (see the design review).

   * Four output units with a quarter of the load and four times the sample caps, degenerated
     mirror units with a signal-following cascode bias, and a degenerated X sink, without the
     mirror filter cap: 509 uV. The output units fell from 250 to 111 uV and the load from 148 to
     76 uV, but the follower rose from 212 to 257 uV, because the four output gates alone put the
     mirror pole higher than the old filter cap did.
   * The degeneration bought little. The input unit and its resistor gave 194 uV against 207 uV,
     and the sink with its resistor 149 uV against 160 uV, because at a drop of 0.15 V each
     resistor's own noise is about that of the device it degenerates.
   * The mirror filter cap back at 2.4 pF gave 376 uV, at 3.6 pF 343 uV. Its pole slows with the
     diode's current, so settling at ss_hot took 2.22 us (2.87 us from a saturated row) with
     2.4 pF and 2.89 us with 3.6 pF. 1.5 pF gave 410 uV and 2.16 us from a saturated row.
   * 1.2 pF gives 424 uV, settling 1.82 us at ss_hot and 1.93 us from a saturated row. This is the
     design. The locked corners read 274 uV (tt), 339 uV (ss_hot), 208 uV (ss_cold) and 227 uV
     (ff_cold), and ff_hot_3v0 373 uV, each the worst gate.

   The follower is now the largest share (the follower device itself 257 uV of it), and its noise
   lies between 1 and 10 MHz, where only the mirror pole and the sampler's pole remove it. A faster
   mirror pole at low current (a bleed current in the diode) would let the filter cap grow without
   slowing a step to a saturated pixel. It is not built.

Follower headroom with the degenerated mirror
   The mirror's source drop and the input device's body effect lowered the diode node by 0.23 V at
   ss_cold at the top of the window, and the follower kept 0.15 V across it with its shunt at
   10u/0.4u. A 20u/0.4u shunt lowers its Vsg and leaves the follower 0.21 V (probe of the column's
   operating point at ss_cold, gate 1). It cost about one degree of the follower loop's margin
   with the pixel off.

Follower margin with the pixel off, second conveyor
   Two more attempts on the second conveyor raised the X sink's excess, with the sink's resistor
   scaled to keep its drop (schematic, ``follower`` at ff_cold, ``gate=-1.2``, row 0, and ``noise``
   at ss_hot_bcs gate 1):

   * 1.5 uA of excess: 43.9 degrees, read noise 434 uV.
   * 2 uA of excess: 46.2 degrees, read noise 444 uV, 1.4% under the binding 450 uV before the
     conveyor was extracted, and the sink then keeps only 0.25 V at ss_hot with the pixel off.

   The excess stays at 1 uA (40.8 degrees with the 10u shunt, 39.6 degrees with the 20u shunt),
   because the read noise binds. The row stays listed in ``signoff/pending``.

Saturated pixel starved the shunt
   With MRD off the shunt carried only the 10 to 60 nA by which the X sink exceeded the follower
   current, and the drain loop's margin fell to 31 degrees at ff_cold on row 0. The sink now takes
   about 1 uA more than the follower, so the shunt stays on. The loop bench at ``gate=-1.2`` gave
   75.6 degrees at ff_cold on row 15 and 84.4 on row 0.

Amplifier
---------

PMOS mirror in triode at tt
   The mirror had 0.25 V across it against 0.35 V needed, because the cascode bias diode (1u/2u) was
   too strong. A 1u/5.5u diode and a 6u/4u mirror fixed it.

Noise 20.8 nV/rtHz at tt
   The 10u/3u folding sinks at 0.26 V of overdrive had 71 uS of gm and were as noisy as the input
   pair. Sinks of 3u/6u at about 0.7 V of overdrive, with the folding nodes raised to about 0.7 V,
   brought the input noise to 16.7 nV/rtHz.

Input pair in triode at ss_hot
   The pair had 0.09 V across it and the gain fell to 57.5 dB (37 dB at the edge of the output
   range). The long NMOS bias diode's overdrive grows with temperature and the PTAT current, which
   lifts the folding nodes while the pair's threshold drops. The pair's bulk now sits on VDDA, which
   lifts the tail by about 0.6 V, and ss_hot gives 87.4 dB (65.5 dB at OUT = 1.0 V).

Compensation capacitor of 22 pF
   The 20 nV/rtHz input noise asks for about 150 uS of input gm, and a 1 MHz unity-gain frequency
   then needs 22 pF (a 122 um square of MIM). It fits the budgets but not a narrow column pitch.

Sampler and level shifter
-------------------------

Sampler time constant too high
   The first 26.5 um caps gave 145.5 ns at tt, because the rppd's and the switches' junction
   capacitance at Z was underestimated. 26.1 um caps give 142.2 ns.

Sampler time constant at ss_hot
   It read 173.5 ns at ss_hot against 168.8 ns at ss_cold with the 26.1 um caps, because the rppd
   rises about 1.1% at 85 C, and missed the 170 ns planning value there. The third noise attempt
   then moved the settling budget's split. The caps are 34 um, and the sampler's row holds the time
   constant to 270 ns at every corner, with the settling rows judging the result.

Level shifter did not switch at ss_cold
   With VDDL at 1.08 V into VDDA at 3.6 V, 0.6 um pull-downs lost to the cross-coupled PMOS at
   0.23 V of overdrive. 2 um pull-downs flip in 3.5 ns there.

Layout
------

Compensation cap over the MIM area rule
   One 122u x 122u cap_cmim breaks the PDK's limit of 5625 um2 for one MIM (rule MIM.g). The
   amplifier's compensation cap is drawn as four 61u units in parallel, which LVS merges.

Resistor heads too close in the conveyor
   The facing heads of the two rppd bars were 0.28 um apart and broke pSD.b and EXTB.b. The bars
   were moved apart to 0.68 um.

Via pads under the minimum area
   Single 0.3 um via pads on the middle metals broke M2.d and M3.d. They are 0.4 um squares.

Estimated wire loads refused by LVS
   The amplifier's and the conveyor's schematics still held their cparasitic wire loads, which
   LVS refuses as ideal elements. They were removed once the layouts replaced them in the
   column's benches.

Column and benches
------------------

Read after a reset command 15% of full scale low
   The reset command pulsed RST with the row unselected, so PD was reset with its drain at 0 V and
   the next select raised it by about 0.11 V. At tt a read after a reset command gave 431 mV
   against 528 mV after a read (``first_read`` bench, 15.1%). The reset command now selects the
   row, closes the loop and ends RST with the read's own timing. The difference is at most 0.26%
   at the four corners.

First command before the column was ready
   After power-up X settled up to 6.5 us after the supplies were up (ss_cold), and the first
   command came at 2.05 us. The readout bench prints the ready time, and the first command now
   comes at 9 us.

Linearity staircase too fast for the slower sampler
   With 265 ns at Z the first level of the staircase, which tracked from the operating point for
   only 1.0 us, read 16 to 25 mV off, and linearity came to 3.24% at ss_hot. The signal sample now
   tracks from time zero and every level settles for 1.5 us, over 5.5 time constants at ss_hot.
   Row 0 gave 1.06% at ss_hot and 1.25% at ss_cold. A 2.1 us settle gave 1.05% and 1.24% at twice
   the run time.

Bright pixel read as dark
   A pixel whose signal sample is saturated keeps integrating from its reset to the reset sample,
   2.2 us later. With 40 nA held on row 15 at tt its CDS result was 100 mV (OUTS 0.111 V with MRD
   off, OUTR 0.211 V), where a 0.6 V exposure read 531 mV. OUTS of a saturated pixel is Z with no
   pixel current, so the next stage flags a pair whose OUTS is below V_FLAG = 0.181 V and reads it
   as full scale. The ``bright`` bench reads a saturated row 15 at 20 and 100 times L0 and a row 0
   at the bottom of the window in one transient.

Photodiode model stopped the hot transient
   A saturated photodiode falls through 0 V into the kit diode's forward clamp. At 85 C the kit's
   area diode leaves its forward branch at 93 mV of reverse bias for its breakdown branch, and its
   current and diffusion charge jump there, so the ``bright`` transient stopped with a time step too
   small at ss_hot_bcs. The bench sets that diode's transit time to zero (``altermod``), which moves
   its capacitance in reverse bias by under 0.1 fF of the node's 60 fF, and a saturated read at tt
   by under 1 mV.

Operating point failed with a held sample
   A held top plate has no DC path, so every operating point fell back to a transient one, which can
   leave a level shifter in the wrong state. The benches shunt every node with 1 Tohm
   (``rshunt``), which moves a held sample by a few uV over a row.

Sequencer co-simulation hung at its first output change
   Icarus under d_cosim passes at most 32 bits through one port, and the 38 sequencer outputs in one
   vector stalled the transient. The co-simulation wrapper now has one input vector and two output
   vectors (rows and control).

Readout deck could not find the threshold
   d_cosim's simulator runs one analysis a load, so the maximum-gm sweep on the replica and the
   parameter reload that the other benches do before their analysis killed the sequencer. The
   readout deck holds its replica at the tt threshold current with a servo instead, which puts
   VRST within 55 mV of the other benches' window top, and lifts the line segments by ``alter``.

Rows read at different times differed by 5.5%
   The first readout reset both rows together and read them 5.4 us apart, and the kit's diode
   model, which stands in for the photodiode, leaks about 0.15 nA at 1.8 V. The later row lost
   14 mV more, and the match was 5.45% at tt. The bench now resets and reads row 15 exactly 5.4 us
   after row 0, so both rows integrate the same dark current.

Model and logic
---------------

MRD equation could not follow the kit with one mobility term
   The five-parameter equation (VT, BETA, N, THETA, M) left 0.66 to 0.83% of the current's span
   over the window at drains of 0.30 to 0.45 V, because the kit's mobility first rises and then
   falls over the window. A second-order term, THETA2, brought the residual to 0.22 to 0.29%
   (``make design-note``, kit device models).

Model frame reads 0.5% low
   The model's first frames read about 0.5% of their own settled result low. Its time steps fell on
   the bench's 5 ns edges, so a light pulse of 1 us covered 200 or 201 steps, depending on the
   simulator's event order. The model's steps now fall half a step off the 5 ns grid.

Exposure deck's operating point at ff_cold
   The first exposure deck left every photodiode floating at time zero, and its operating point
   failed at ff_cold with a time step too small. The other rows' photodiodes are now held in reset
   and row 15 is reset for the first 0.3 us, so no gate floats in the operating point.

Clock root over its fanout limit
   The stock flow's final report listed the clock root driving 16 leaf buffers against the
   Liberty limit of 8, which the flow bench did not count. The H-tree's branches on the 151 um die
   are shorter than the 100 um buffer distance, so only the root and the leaves were buffered. A
   buffer distance of 40 um buffers the branch points, and the flow's electrical violations are now
   part of ``flow.violations``.

References
----------

Reference noise left out of the benches
   The benches drove VREF, VCM and VRST from ideal sources behind 1 kohm (about 4 nV/rtHz) and the
   reference currents without noise, and the datasheet stated no reference noise. VREF's noise reaches
   the result at about 6.8 uV rms per nV/rtHz at ss_hot_bcs, gate 1. The benches now give every reference the
   datasheet's noise, and the noise bench prints each one's part and their shared part. The read
   noise there rose from 432 to 439 uV (``noise_crossings``, extracted core).

Noiseless source resistor
   The first model of a voltage reference gave its resistor the value D^2 / 4kT with the
   temperature in it. ngspice turns such a resistor into a behavioural source, which makes no
   thermal noise, and a one-resistor deck showed no part of it in the noise plot. The resistor now
   has a fixed value with tc1 and tc2 that hold 4kTR exactly at -20, 27 and 85 C, which the same
   deck confirmed at all three temperatures.

VCM behind its noise resistor
   With VCM behind the 5 kohm that 10 nV/rtHz takes at 85 C, the read noise at ss_hot_bcs gate 1
   fell from 442 to 411 uV (both with 1 pA/rtHz on each reference current). The resistor sits in
   series with the tracking sample cap, so it narrowed the bandwidth of every other group (the
   mirror's part fell from 211 to 200 uV) and would lengthen the time constant at Z. VCM's noise is
   now added by a controlled source, and the pin keeps its 1 kohm. VREF and VRST drive only gates
   and wells, and stay behind their resistors.

Sampler and level shifter layout
--------------------------------

Sample paths coupled through their plate routes
   The first drawing of the sampler took each path's plates up the gap between its unit column and
   its dummies, beside a unit of the other path, and along the other path's lower unit under the
   array. The extraction gave 9.9 fF from OUTR to OUTS, so a held sample would take about 0.13%
   of the other path's step. Each path now reaches its upper unit from outside its dummy column
   and over the array's top edge, which left 0.65 fF (``signoff extract``, sampler).

Off-grid TopVia1 at the dummy strap
   A via centred at half a unit's height fell on a half-grid point, so the drawn TopVia1 was no
   longer 0.42 um square and broke TV1.a. Its centre is snapped to the grid. The strap's via
   stack down to the VSS track also needed a 0.4 um Metal3 pad (M3.d).

Top gate's PMOS does not cancel the NMOS's injection
   The schematic said that the transmission gate's equal NMOS and PMOS cancel their injection. The
   PMOS has its bulk on VDDA, and a replica in ``sampler_cds`` shows it carrying 4.5% of the gate's
   conductance at the top of Z's range at tt, 22% at ss_hot and 0.3% at ff_cold. The switch was
   kept, and the comment now says what it does. The bench prints the held value less the tracked Z
   at each level, 0.69 to 1.50 mV at tt on the extracted sampler, of which 0.81 mV changes over
   the window (``injection_span_mv``), about 0.06% of gain in OUTR - OUTS.

Readout
-------

Power-up stalled at ss_hot
   With the sampler and the level shifters extracted, the readout bench stopped at ss_hot with a
   time step too small 0.44 us into its 1 us supply ramp, on the threshold servo's replica branch.
   A 3 pF servo cap, a transient iteration limit of 100, a 5 ns maximum step and 100 ohm in the
   replica's drain each stopped at the same instant. A 1.1 us ramp ran through (0.27% first read,
   3.06 us to ready at ss_hot), as did trapezoidal integration and a gmin of 1e-10. The ramp is now
   1.1 us, which keeps the kit's gear integration that every other bench uses.

Non-destructive read
--------------------

Photodiode disturbed by its own leakage
   The first PD disturbance bench used the kit's antenna diode as the photodiode, as the other
   benches do, and compared row 15 across one sample command with an unselected twin. It gave
   0.065% of full scale at tt and 0.177% at ss_hot, over the 0.1% row. A run with a cap_cmim of the
   same 20 fF in place of both diodes gave 0.001% at ss_hot. The select kick raises PD by about
   0.1 V for the 2.3 us of a sample, and the antenna diode's leakage, 0.6 nA at 85 C and orders
   above a photodiode's dark current, changes with that bias. The bench now holds the column's own
   share with the linear stand-in, and the datasheet gives the dark-current term for the chip's
   photodiode. An earlier version also reset both rows unselected, which left PD 0.1 V above VRST
   at the select and forward-biased the reset switch's drain. The rows are now reset selected, as
   every reset of the sequencer is.

Mode's error read through the delta-reset gain
   The first mode bench referred the two samples' difference to the gate with the gain of the
   delta-reset pairs in the same run. The errors came out at -5.6, 4.0 and 2.7 mV (0.56% of full
   scale) at tt, the column's own curvature between a span near the window's top and the pairs'
   wider span. The bench now sweeps OUTS against PD with the row tracking after its transient, and
   every held output is referred to the gate through that curve. The errors fell to 0.13, -0.26 and
   -0.17 mV.

Reset follow read from unequal exposures
   The first mode bench gave each of its three cycles a different wait, started the later cycles
   after a read, and regressed the pair's error on the step to the next reset. The pair's small
   error grows with the exposure, and the three exposures ran against the three steps, so the slope
   read +5.3% at tt and 10.5% at ss_hot_bcs, over the 10% row, for a pair that cannot see that
   step. Every cycle now starts with a reset command and has the same exposure, and the pair's error
   is set against its own reset level: 0.71% at tt.

Pair judged against an unselected twin's drop
   To see a disturbance of the photodiode between the samples, the pair was judged against the drop
   of row 14, never selected, under the same light. It read 340.2 mV against the twin's 334.8 mV
   in every cycle, 0.54% of full scale, over the 0.5% row. A selected row's photodiode node has
   less capacitance than a deselected one, so the same charge moves it further. The pair is judged
   against its own photodiode again, and the twin holds row 15 across each pair with both ends
   deselected, scaled by the two rows' ratio over the wait (0.0064% at tt).

CI time
-------

Readout clock with slow edges
   Each edge of the readout's 20 MHz clock is a breakpoint after which ngspice restarts with a short
   step, and most of the readout's 24101 time points at tt follow them. A clock with 10 ns edges,
   which feeds only the d_cosim bridge, cut them to 18985 at tt with the same figures, but in the CI
   run of 0a05475 the readout at ff_cold stopped with a time reversal in the Icarus shim, as a
   sine clock had at tt. A step rejected after the bridge had passed an edge to Icarus cannot be
   taken back. The clock has its 1 ns edges again.

Readout clock without breakpoints
   A clock with no breakpoints, 0.6 V + 0.6 V tanh(8 sin 2 pi f t) with edges of about 2 ns, cut
   the readout's time points at tt from 24101 to 9579 and its time by 42%. The sequencer then sees
   each edge only at the first time point past it, up to one step late, and with 5 ns steps row
   15's CDS result moved by 1.9 mV. At ss_hot the Icarus shim reported a time reversal 9.1 us in. A
   d_osc clock in the event domain gave time reversals at tt and stopped the transient with a time
   step too small at 20.2 us. Edges of 10 fs and of 0.1 ps ran longer than a whole run with 1 ns
   edges and were stopped. The clock keeps its 1 ns pulse edges.

Steps held to 10 ns in the long transients
   Most time points of the long transients gather at the switch edges, and the 10 ns limit added
   the rest. With steps of up to 100 ns and trtol = 20 a linearity run at tt took 77 s against
   147 s, and every level stayed within 0.03 mV of the old curve. The bright, photodiode
   disturbance, sample-command and exposure-model benches take the same settings, and their
   figures at tt moved by under 0.1 mV. The settling bench keeps 20 ns steps and the default trtol,
   because its band crossing is interpolated between time points: 50 ns steps read 33 ns shorter
   (1.450 us against 1.483 us at tt), 20 ns steps 4 ns shorter. The next-stage bench keeps the
   default trtol, because with 20 its memory figure moved from 0.0034% to 0.0122% at tt. The
   readout keeps its 10 ns limit, which its clock's edges make idle.

Drawn blocks' configurations beside the column's
   The same CI run started the drawn blocks' and the noise crossings' configurations on two cores
   beside the column's eight. Every run slowed while they overlapped (linearity 355 s a run against
   250 s, the noise crossings 301 s against 62 s), and the whole took 36.8 minutes. They run after
   the column's again.

Next-stage deck read its own vector
   When the next-stage deck's two transients became one, it named the reset rule's node and the
   control vector that measures it alike. The ``let`` replaced the node's vector, the measure found
   nothing, and the deck stopped at both corners in the same CI run. The node is now rule_level.

Noise benches
-------------

Reset-noise deck failed at ff_hot_3v0
   The deck's second operating point, with row 15's reset switch off for VRST's coupling, stopped
   at ff_hot_3v0 with a time step too small on the photodiode's internal node. PD15 then had no DC
   path but junction leakage, and at tt the same operating point had put it at 10 mV instead of the
   reset level, so the coupling was taken with MRD off and the diode at zero bias. A 1 GH inductor
   from a source at the reset level now holds PD15's DC level and is open in every analysis of the
   deck, and the deck stops if PD15 sits more than 1 mV from its reset level. The reset figures did
   not move (283 uV at tt, 324 uV at ss_hot). VRST's coupling at the reset level is 0.33% at tt and
   0.38% at ss_hot, against 0.30 and 0.32% before (``reset_noise``, extracted core).
