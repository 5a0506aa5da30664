Design review
=============

The column plan was reviewed before any circuit existed, by reviewers who had only the
specification and the plan. They worked concrete cases by hand and reported twelve faults, each with
its failing case. The plan carries every fix below, and no limit was eased. The last column names the
bench, check or test in this project that covers the finding.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Row 15 at ss_hot, bottom of the window: the sense line charges from X through the conveyor,
       the whole column line, MSL and MSN, about 100 ns of Elmore delay, and the margin falls to 44
       to 58 degrees.
     - serious
     - The X-to-amplifier ladder is one budget of at most 55 ns. MSL (2u/0.45u) and MSN
       (1.5u/0.45u) together are about 2.8 kohm at ss_hot, and the conveyor's X impedance is
       0.62 kohm at 3 MHz there.
     - ``loop`` at row 15 and gate 0, both modes, every corner (``phase_margin``,
       ``phase_margin_plain``, with ``ugf_mhz`` and ``ugf_plain_mhz`` printed beside them), and
       ``conveyor_zx``.
   * - 2
     - Bottom of the window, 1.5 uA in the pixel: a plain follower at X is 12 to 17 kohm and puts
       the X pole at 2.5 to 3.5 MHz.
     - serious
     - Local feedback at X (a flipped voltage follower whose shunt carries the pixel current into
       the mirror), 0.55 kohm at 3 MHz at tt. A plain follower would need about 20 uA through X.
     - The row ``conveyor_x_impedance`` (``conveyor_zx``, at most 1.5 kohm at every corner), and
       both margins at gate 0.
   * - 3
     - A fixed reference, the MIM spread and the change of mode move the unity-gain frequency by
       about 1.9 times.
     - serious
     - Both reference currents are proportional to absolute temperature (the benches' sources
       follow T / 300.15 K), and the amplifier is sized for 0.8 to 1.2 MHz.
     - ``loop`` at every corner, both modes, unity-gain frequency printed beside each margin.
   * - 4
     - A bottom plate left floating in hold: the top plate is held by about 0.3 pF and the read
       noise grows to 640 to 740 uV.
     - serious
     - Each bottom plate returns to VCM one clock after its top gate opens (sequencer steps
       ``SIG_HOLD`` and ``DESELECT``), so the sample cap holds the value.
     - ``noise`` prints ``noise_held_uv`` beside ``noise_uv``; ``readout`` reads the held outputs.
   * - 5
     - SHR tracking from the start of the row: Z carries both caps at the signal sample and one at
       the reset sample, and the reset sample's noise bandwidth doubles.
     - moderate
     - SHR tracks only after the reset pulse (sequencer step ``RST_TRACK``).
     - ``noise`` asserts the switch states it assumes (``switch_states_ok``), and
       ``sequencer_bench`` checks the order on every clock.
   * - 6
     - A DC sweep of V(Z) leaves out the sampler's charge injection, about 0.2% of full scale.
     - moderate
     - The linearity bench is a transient staircase of 21 levels sampled by the real SHS and SHR
       switches, and fits OUTR - OUTS.
     - ``linearity`` (``inl_pct``) at rows 0 and 15.
   * - 7
     - The hv NMOS slope factor puts the triode edge near V_ov = 0.52 V, above a window start of
       V_T + 0.42 V.
     - moderate
     - The window starts at V_T + 0.47 V, with V_T found on a replica of MRD in every bench
       (maximum-gm extrapolation at 50 mV less 25 mV). MRD is exempt from the headroom rule.
     - ``linearity``, and the design note's device bench (``make design-note``), which splits
       MRD's deviation into the edge and mobility parts.
   * - 8
     - An rhigh load and a wcs MIM take a 150 ns sampler time constant to 230 ns at ss_cold, and
       settling to 2.16 us.
     - moderate
     - The load is an rppd of 100 kohm. The sample caps were later enlarged for read noise, and the
       time constant is now 217 ns at tt and 265 ns at ss_hot, with settling judged directly.
     - ``sampler_time_constant`` (``sampler_cds``) and ``settling`` at every corner.
   * - 9
     - A final value taken from the held SHS plate reports 1.94 us for a 300 ns pole whose true
       settling is 2.07 us.
     - moderate
     - SHS tracks for the whole 10 us of each step, and the final value is the mean of the last
       1 us.
     - ``settle``, and the known-answer tests ``test_single_pole_rising`` and
       ``test_final_value_from_a_held_signal_gives_a_short_figure``.
   * - 10
     - Conveyor flicker noise reaches the gate scaled by (gm / 8.2 uS) squared, about 110 uV after
       CDS with 20 um2 mirror devices.
     - moderate
     - Every mirror and bias-sink device of the conveyor has at least 100 um2 of gate, and .noise
       starts at 1 Hz.
     - ``noise``.
   * - 11
     - A whole-column transient of 6.6 us takes about 2 minutes a corner and reruns for planted
       faults.
     - moderate
     - Settle is budgeted at 2 minutes like the readout, and the only planted fault aims at the
       short DC row-gain bench.
     - The bench times in the README, from the CI run.
   * - 12
     - The kit's wire elements are 3.3 kohm and 2.7 pF at ff_cold, lighter than the specification's
       line.
     - moderate
     - The array follows the kit only upward: ``line_hold`` lifts the resistance back to nominal
       below 27 C, and the segment capacitance is divided by the kit's cap factor where it is
       below 1.
     - ``rowgain``, which prints the line resistance it used (``line_kohm``).

Later reviews
-------------

The first column was reviewed again by reading its plan, netlists and waveforms, and a reviewer's
case was run for the saturated pixel. The findings below are on the column as built. Items 17 to
19 concerned parts that were built later, and their coverage is given as it now stands.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - A reset command pulsed RST with the row unselected, so PD was reset with its drain at 0 V.
       The next select raised PD by about 0.11 V, and a read after a reset command gave 431 mV
       against 528 mV after a read at tt, 15.1% of full scale.
     - serious
     - A reset command takes the read's own steps up to the end of RST (SEL, FB_EN at 0.1 us in
       fb_mode, RST from 2.3 to 2.8 us) and deselects at 2.85 us.
     - ``first_read`` (row 15 read after a reset command and after a read with equal exposure,
       at most 0.5% at every corner).
   * - 14
     - A saturated pixel starves the conveyor's shunt. With MRD off the shunt carried only 10 to
       60 nA and the drain loop's margin fell to 31 degrees at ff_cold on row 0.
     - serious
     - The X sink takes about 1 uA more than the follower, so the shunt always conducts.
     - ``phase_margin_dark`` and ``phase_margin_plain_dark`` (rows 0 and 15, gate near 0 V, every
       corner), ``settling_dark`` (saturated row 0 to the top of the window), and the same three
       over the five fpn seeds.
   * - 15
     - After power-up X overshoots above 1 V and settles about 4.5 us after the supplies are up,
       while the first command came at 2.05 us.
     - moderate
     - The readout bench prints the ready time (supplies up to X within 10 mV of its idle value),
       and the first command comes at 9 us.
     - ``power_up_ready`` (``readout.ready_us``, at most 8 us at every corner).
   * - 16
     - The conveyor's flipped follower is a local loop. With the column line on X it had 36 to 52
       degrees of margin, crossing at 10 to 45 MHz.
     - moderate
     - A 750 ohm rppd isolates the port X from the follower's node and 20 fF sits on the loop
       node. With the pixel off the margin on row 0 is still 41 to 43 degrees, which no row
       holds.
     - ``follower_margin`` (loop opened at the shunt gate in an edited netlist, rows 0 and 15,
       gates 0 and 1, at least 45 degrees at every corner), and ``conveyor_x_impedance``.
   * - 17
     - A change of fb_mode between frames leaves the select kick partly uncancelled on the first
       read of each row, about 1.2% of full scale on row 15 at tt.
     - moderate
     - Stated in the datasheet and marked by the sequencer's self-checking bench.
     - ``sequencer_bench`` (each marked read must match the model's kick within 0.1%).
   * - 18
     - Back to back, OUTS tracks the next row 0.2 us after the reset sample, so a CDS pair is valid
       for about 200 ns and the next stage is not told when.
     - minor
     - An output-valid strobe from the sequencer (out_valid, with out_row).
     - ``sequencer_bench``.
   * - 19
     - rst_n is released asynchronously.
     - minor
     - A two-flop release synchroniser in the sequencer.
     - ``sequencer_bench``, ``sequencer_reset``, and the flow's recovery and removal timing.
   * - 20
     - The block benches ran over the corners from a Makefile loop, outside the sign-off's rows.
     - minor
     - Each block bench's main figure is a row of the project's own in the column configuration.
     - ``conveyor_x_impedance``, ``amplifier_margin``, ``amplifier_unity_gain``,
       ``sampler_time_constant``, ``level_shifter_rise``, ``level_shifter_fall``,
       ``drain_junction_area``.

Review of the changed conveyor and sampler
------------------------------------------

The wider follower, the larger X sink, the isolation resistor with the loop cap, and the larger
sample caps were given to a reviewer with the specification and the changed plan. The change had
been tried at block level and at one corner in the column benches, not yet in the column's full
run. The reviewer worked the cases by hand and ran each failing case in a copy of the project
(schematic).

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - With 265 ns at Z the linearity staircase's first level, which started tracking from the
       operating point 1.0 us before its sample, read 16 to 25 mV off. Linearity came to 3.24%
       at ss_hot and 3.26% at ss_cold on row 0.
     - serious
     - The bench's signal sample tracks from time zero, and each level settles for 1.5 us, over
       5.5 time constants at ss_hot. Row 0 then gave 1.06% at ss_hot and 1.25% at ss_cold, drawn
       blocks extracted.
     - ``linearity``.
   * - 22
     - With the pixel off the follower loop's margin on row 0 is 41.8 degrees at ff_cold, below
       the 45 degrees held over the window.
     - moderate
     - A larger sink excess raises it, but costs read noise beyond the binding limit (2 uA gives
       46.4 degrees and 465 uV at ss_hot). The excess stays at 1 uA and the row stands unmet.
     - ``follower_margin_dark``, listed in ``signoff/pending``.
   * - 23
     - Z reaches 1.44 V at ss_cold at the top of the window, above the plan's 1.4 V, and the
       mirror carries 15.3 uA at ff_cold.
     - minor
     - None needed. The output cascode keeps 0.85 V and XMoutput 0.11 V to spare.
     - The reviewer's operating-point run, not a row.
   * - 24
     - The wider follower lowered Y by 0.14 V, to 1.13 V at ff_cold and 1.17 V at ss_hot, below
       the plan's 1.2 V. The amplifier's output cascode keeps 0.13 V at ss_hot and the loop's DC
       gain falls from 83 to 79 dB there.
     - minor
     - None needed. Row gain needs 54 dB.
     - ``row_gain`` and ``phase_margin`` at every corner.

The reviewer found the sink excess, the isolation resistor's drop in both modes, the offset at Z,
the X impedance, the sampler's held share and the whole-column readout sound. The drain loop's
unity-gain frequency at ss_hot is 0.64 to 0.71 MHz, below the plan's 0.8 MHz, as it was before
the change. Settling, which that lower end protects, is judged directly by the settling rows.

Review of the model and the logic
---------------------------------

The real-number model, the whole sequencer, their benches, the model records and the OpenROAD
flow script were given to a reviewer with the specification and the plan. The reviewer read them,
worked the select kick by hand from the channel charge, and ran each logic case in Icarus in a
scratch copy. The kick and the flow findings were then run here on the transistors and the flow.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The flow's own final report listed a max-fanout violation (the clock root drove 16 leaf
       buffers against a limit of 8), and ``flow.violations`` did not count it.
     - moderate
     - The flow's max-slew, max-capacitance and max-fanout counts are added to
       ``flow.violations``. A buffer distance of 40 um buffers the H-tree's branch points, and the
       root now meets the limit.
     - ``flow_violations``, and a flow test case with one fanout violation.
   * - 26
     - The select kick was taken as one ratio, measured at the top of the window. The charge that
       a drain step moves falls with the gate, so after an exposure the select kick no longer
       cancels the deselect kick. The path deck at tt gives 0.303 at the top of the window, 0.283
       in the middle and 0.218 at the bottom, which leaves about -34 mV on the gate after a
       full-scale exposure. The gate-referred benches drive the photodiode and never see it.
     - moderate
     - No circuit change in this release. The model holds the kick at three gates, fitted at each
       corner, and a transistor deck reads row 15 after a dark and two lit exposures with its
       photodiode floating, against the model. The datasheet gives the exposure-referred transfer
       from the model. The linearity row stays referred to the gate, as the plan defines it.
     - ``model_exposure`` (a project row of 1%, every corner), ``make records``.
   * - 27
     - The model was compared with the transistors with FB_EN high only, so its plain-mode drain
       (VREF less the line's drop) was unchecked, though the marked reads and the records use it.
     - moderate
     - A second model bench compares row 15 in plain mode, with a project row of 1% like the
       model's.
     - ``model_plain``.
   * - 28
     - The frame record's row-gain verdict in feedback mode could not fail, because the model
       holds every drain at VREF.
     - minor
     - The verdict is dropped. Row gain is judged on the transistors.
     - ``row_gain``.
   * - 29
     - The frame record's exposures ran from 0.1 to 0.9 V and missed both ends of the window.
     - minor
     - Six exposures from 0 to 1 V.
     - ``make records``.
   * - 30
     - out_valid rises on the clock edge at which SHRB returns to VCM, so a pair read 1 ns later
       is about 1 mV short.
     - minor
     - The next stage takes the pair on the clock edge after out_valid rises, as synchronous logic
       does, and the frame record reads it there. The datasheet states it.
     - ``make records``, the datasheet's operation section.
   * - 31
     - busy was low in the two clocks of the reset release, in which a start was dropped without
       a trace.
     - minor
     - busy is high while reset is asserted and until its release has passed the synchroniser.
     - ``sequencer_bench`` (busy checked on every clock, also during reset).
   * - 32
     - The marked reads were held only below the model's kick plus 0.1%, so a model or sequencer
       with no kick at all passed.
     - minor
     - A marked read must now match the model's kick within 0.1% of full scale. With the kick
       removed from the model's time step the bench counts 108 failures.
     - ``sequencer_bench``.
   * - 33
     - The bench's clock edges fell on the model's time steps, against the comments in both files.
     - minor
     - The clock starts at 25 ns, so its edges are on the 5 ns grid and the model's steps half a
       step off it.
     - ``sequencer_bench``.
   * - 34
     - The sampler's time constant already holds all of Z's capacitance, and the model added its
       0.1 pF for Z again, so one tracking cap gave 227 ns against the 217 ns measured.
     - minor
     - The fitted tracking cap is the time constant over the load less Z's own 0.1 pF.
     - ``model``.

The reviewer found the edge times in both modes, command latching, back-to-back commands, a reset
in mid-command, glitch-free registered outputs, the release synchroniser's timing, the reset test's
coverage of all 47 output bits, the model's units and its device equation, the plain-mode
iteration, the line and switch fit, the mirror pole's exponent, a saturated pixel, and the SDC's
derate and false path sound.

Findings on the landed column's read noise and limits
-----------------------------------------------------

A reading of the landed column's netlists, noise bench and datasheet found the faults below. Each
was worked with a run of the landed design.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - The noise estimate counted the held window of the signal sample only, but the reset sample
       has one too. At ss_hot gate 1 the CDS part was 435.8 uV and one window 81.7 uV, so both
       give 451 uV, over the limit, where the row read 443 uV.
     - serious
     - The held part is now taken for the pair: the window's spectrum weighted by
       4 sin^2(pi f tw) for each window and 4 sin^2(pi f dt) for the pair, times the held share.
       The derivation is in ``measure/noise.py``, with known-answer tests.
     - ``read_noise`` (``noise_held_uv`` is the pair's part), ``tests/test_measure_noise.py``.
   * - 36
     - The held share was a constant typed into the deck (0.1025), though the sample caps and the
       next stage's load follow the cap corner.
     - minor
     - The deck measures the capacitance at OUTS with the bottom plate floating and tied, each
       from an ac current into OUTS, and the share is their ratio at the corner.
     - ``noise`` prints ``held_share``.
   * - 37
     - At ss_hot_bcs (ss, bcs passives, 85 C, 3.0 V) the time constant at Z is 181 ns, and the read
       noise was 555 uV, and 491 uV at ff_hot_3v0. The crossings record had run only the block
       benches and showed no failure.
     - serious
     - The second conveyor (below). The crossings target runs the noise and settling benches too,
       and both crossings have a configuration of their own in CI.
     - ``read_noise_crossing`` in ``signoff/noise_crossings.toml``, ``make crossings``.
   * - 38
     - With the conveyor extracted, the noise breakdown put every conveyor device into one group,
       so the mirror and the follower read 0.
     - minor
     - Extracted devices are mapped back to their schematic names by model, gate, bulk and channel
       terminals, which extraction keeps.
     - ``noise`` (``noise_mirror_uv``, ``noise_sink_uv``, ``noise_follower_uv``),
       ``tests/test_measure_noise.py``.
   * - 39
     - A pixel under strong light keeps integrating from its reset to the reset sample, 2.2 us
       later. With 40 nA on row 15 at tt the CDS result was 100 mV (OUTS 0.111 V, MRD off, OUTR
       0.211 V), where a 0.6 V exposure reads 531 mV, so a bright pixel reads dark.
     - serious
     - A rule on OUTS that the next stage applies: OUTS below V_FLAG marks a saturated signal
       sample, which reads as full scale. The datasheet gives V_FLAG.
     - ``bright_flagged`` at 20 and 100 times the frame-filling light and ``bright_valid`` for a
       full-scale pixel, every corner.
   * - 40
     - The datasheet gave the photodiode's reset noise as kT/C, 260 uV, but delta-reset sampling
       leaves two independent resets in each CDS pair, sqrt(2 kT/C) on about 60 fF: 372 uV at 27 C
       and 406 uV at 85 C.
     - moderate
     - The datasheet gives sqrt(2 kT/C) and the total with the read noise at each corner.
     - The datasheet's read-noise table.
   * - 41
     - The datasheet gave no highest clock, no largest load on OUTR and OUTS and no longest line,
       though the signal sample falls 44 clocks after SEL, the settling rows hold at 20 MHz only,
       and the held share grows with the load.
     - moderate
     - The operating conditions give 20 MHz, 200 fF and 5 kohm / 3.75 pF as maxima, each with the
       rows that cover it.
     - ``settling``, ``read_noise``, ``row_gain``.
   * - 42
     - The model's drain-loop pole came from the amplifier's own unity-gain frequency (about
       1 MHz), while the closed loop crosses at 0.64 to 0.71 MHz in the ``loop`` bench.
     - minor
     - The model bench runs the column's loop deck on row 15 in the middle of the window and takes
       the pole from its crossing.
     - ``model`` (prints ``loop_ugf_mhz``).

Review of the second conveyor
-----------------------------

The second conveyor was given to a reviewer with the specification and the plan before its first
run. The plan had four output units with a quarter of the load, degenerated mirror units with a
cascode bias that follows the signal, degenerated PMOS current sources for the follower, and a
degenerated X sink. The reviewer worked the cases by hand on operating points of the landed design.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 43
     - The reference diode XMref degenerated while the follower's NMOS feed XMnsource stays on IREF
       without a resistor: at ss_hot its overdrive rises from 0.32 to 0.57 V and its current about
       3.2 times, the follower's current passes the sink's and the dark excess disappears.
     - serious
     - XMnsource has the reference's width and a resistor matched to XRref.
     - ``follower_margin_dark``, ``conveyor_x_impedance``, ``noise`` (the conveyor's supply current
       is printed by ``conveyor_zx``).
   * - 44
     - A resistor of 0.8 V under the follower's PMOS source leaves XMpsource 0.27 V at ff_hot_3v0
       with the pixel off, below its 0.68 V saturation voltage, and the X impedance at 3 MHz rises
       to about 1.67 kohm.
     - serious
     - The PMOS sources are not degenerated. XMpsource and XMpsource_ref keep their sizes.
     - ``conveyor_x_impedance``.
   * - 45
     - At ss_cold, top of the window, the follower keeps 0.377 V less the mirror's source drop. With
       16 kohm it has 0.03 V over its saturation voltage, below the plan's 0.1 V.
     - moderate
     - The mirror's resistors are 11 kohm. The first run then showed 0.15 V across the follower,
       because the input device's body effect adds about 0.07 V, and the shunt was widened to
       20u/0.4u, which leaves 0.21 V.
     - The column's operating point at ss_cold, gate 1 (design failures, Follower headroom).
   * - 46
     - With the PMOS sources kept and the mirror's resistors at 11 kohm the estimate at ss_hot_bcs
       gate 1 is about 450 uV, no margin.
     - moderate
     - The mirror filter cap (1.2 pF) stays beside the output gates, and the run gave 424 uV. Eight
       output units were not needed.
     - ``read_noise_crossing``.
   * - 47
     - The sink's resistor sized for 0.19 V drops 0.25 V at ss_hot, where X sits at 0.400 V with
       the pixel off, and the sink keeps 25 mV over saturation. A 2 uA excess would put it into
       triode.
     - minor
     - The sink's resistor is sized for 0.15 V at ss_hot with wcs passives, and the excess stays
       1 uA.
     - ``follower_margin_dark``, ``phase_margin_dark``.

The reviewer found the four output units (Z's range, the held share, charge injection, the time
constant), the signal-following cascode bias (its margins at ss_cold, its start-up through the
leg, which has no cascode) and the mirror pole with the output gates sound.

Findings on the column's interface
----------------------------------

A reading of the landed column as an integrator would place it, with every analog block drawn,
found the faults below. Each was worked with a run of the landed design or by hand from its
figures. None changed a block's architecture.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 48
     - The benches drove VREF, VCM and VRST from ideal sources behind 1 kohm (about 4 nV/rtHz) and
       the reference currents without noise, and the datasheet stated no reference noise. With VREF
       behind 45 kohm (about 30 nV/rtHz at 85 C) the read noise at ss_hot_bcs gate 1 was 479 uV
       against 432 uV. Every column of an imager shares the references, so their part is row noise.
     - serious
     - The datasheet states 10 nV/rtHz for VREF, VCM and VRST and 0.5 pA/rtHz with a 3% tolerance
       for IREFC and IREFA. The benches carry that noise, and the noise bench prints each
       reference's part and their shared part (``noise_shared_uv``). VRST's part is reset noise,
       from the reset noise deck.
     - ``read_noise``, ``read_noise_crossing``, ``reset_noise`` in ``bench/crossings.toml``, the
       tolerance runs in the crossings record.
   * - 49
     - The sampler's top gates have their PMOS bulk on VDDA, so over most of Z's range they do not
       conduct, and the schematic's claim that their injection cancels the NMOS's does not hold.
     - minor
     - The switch is kept, and its comment states what it does from the sampler bench: the PMOS's
       share of the gate's conductance at the top of Z's range and the held step at each level.
     - ``sampler_cds`` prints ``pmos_share_top``, ``injection_mean_mv``, ``injection_span_mv`` and
       ``injection_match_mv``. No row judges them.
   * - 50
     - A next stage that samples OUTR and OUTS onto 200 fF caps keeps the previous pair on them.
       Closing its switch shares 0.2 / (7.46 + 0.2) of the difference, so a row read after a
       full-scale row and after a dark row differs by about 2.7% of full scale, beyond the 2%
       linearity row.
     - serious
     - The datasheet requires the next stage to reset its caps to a fixed level before each
       sample, which leaves a gain common to both samples and an offset that cancels in the CDS
       result.
     - ``next_stage_memory`` at tt, ss_hot and ff_cold, with ``memory_no_reset_pct`` printed
       beside it.
   * - 51
     - The photodiode integrates from the end of RST to the reset sample, 2.2 us, and that charge
       is lost from a delta-reset pair. Under steady light the result is proportional to
       L (T - 2.2 us), not to L T as the datasheet said: 97.3% of the exposure in a frame of 16
       back-to-back reads and 52% for a row read back to back with itself.
     - moderate
     - The datasheet states the relation. The model already integrates light through the read,
       and its exposure bench gained a case with light that stays on through the read.
     - ``model_exposure`` (prints ``error_steady_pct`` beside ``error_pulsed_pct``).
   * - 52
     - VRST places the window, and the datasheet said only that it must track MRD's threshold. The
       readout deck's servo places it up to 55 mV from the other benches, and a window 50 to 60 mV
       off raises the deviation from the best-fit line from 1.0 to 1.3% to up to 1.8%.
     - moderate
     - The datasheet states a tolerance of 60 mV either side of V_T + 1.47 V, which covers the
       readout deck's servo, and the linearity row is run at both ends where each binds.
     - ``linearity_vrst_low`` at ff_cold, ``linearity_vrst_high`` at ss_cold, the sweep in the
       crossings record.

Review of the sample command
----------------------------

The sample command (a non-destructive read), its sequence, its transistor bench and its PD
disturbance bench were given to a reviewer with the specification and the changed plan before the
first full run. The reviewer read the RTL, the model and the decks, ran the sequencer bench, the
mode's bench and altered copies of it at tt in a scratch copy of the project (extracted core), and
ran the model in Icarus. The findings below were then mended here and the benches rerun at tt and
at the four crossings.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 53
     - The mode's rows referred the pair to its own photodiode's voltage, so anything that moved
       the photodiode between the two samples moved the reference with it. A 50 ns RST after each
       sample command, the logic fault ``sample_pulses_rst`` in analog form, turned the pairs from
       +209, +292 and +250 mV to -85, -158 and -200 mV, and ``ndr_error_pct`` still read 0.024%.
     - serious
     - Row 14 is an unselected twin with the same stand-in photodiode and light, reset with row 15.
       Row 15's change across each pair, both ends deselected, is held against the twin's, scaled
       by the two rows' ratio over the wait between the samples. Judging the pair against the twin's
       drop directly was tried first and read 1.6% more than the twin, because a selected row's
       photodiode node has less capacitance than a deselected one (design failures).
     - ``ndr_pair_disturb`` (0.0064% at tt), ``pd_disturb`` at every corner and crossing.
   * - 54
     - ``ndr_reset_follow_pct`` regressed the pair's error on the step to the next reset, which
       comes after both samples. The three exposures differed and ran against the three steps, so
       an error that grows with the exposure read as a follow (+5.3% at tt, 10.5% at ss_hot_bcs,
       and 107.6% for the delta-reset read).
     - moderate
     - Every cycle now starts with its own reset command and has the same exposure, so the cycles
       differ in their reset levels alone. The pair's error is set against its own reset level and
       the delta-reset read's against the step between its two resets. The model runs the same
       cycles.
     - ``ndr_reset`` (0.71% at tt), ``ndr_reset_model``, ``dr_reset_follow_pct`` printed (98.7% at tt).
   * - 55
     - The model adds the select kick step by step at the gate's present value and takes it back in
       one step at the deselect, so a sample command leaves a residue on a floating gate: -1.0 mV
       in the dark, up to +4.4 mV under light at 0.73 V above V_T. The transistors leave 0.01 mV.
     - moderate
     - Not mended. Taking the kick at the middle of each step removed most of the residue, but the
       model's settled result, which the sequencer bench and ``model_exposure`` compare with, takes
       the deselect's kick at the lifted gate, and 11 reads then missed the sequencer bench's 0.1%.
       A kick that depends on a deselected level alone needs the settled result and the kick's fit
       changed with it. The model's rows of the mode carry the residue as error, which makes them
       pessimistic. The sequencer bench allows each sample command the kick's spread over the gates
       it passes.
     - ``ndr_exposure_model``, ``ndr_reset_model``, ``sequencer_bench`` (prints
       ``sample_gate_change_mv``).
   * - 56
     - The transfer sweep stopped at the window's top, V_T + 1.47 V, while the reset levels lay 8 to
       17 mV above it, so a dim cycle's first sample fell outside the curve and could not be
       referred to the gate.
     - moderate
     - The sweep runs to 0.1 V above the window, for VRST's tolerance and the reset's own step, and
       the measurement fails on an output outside the curve.
     - ``nondestructive`` bench, test ``short_curve``.
   * - 57
     - No pair spanned more than 29% of full scale or reached the window's lower half, and the
       error grew with the drop.
     - moderate
     - The light is now 0.1 V/us, so each pair spans about 0.34 V and ends about 0.8 V above V_T.
       A pair across the whole window is not run on the transistors, because the read that follows
       it in the bench would then sample below the window.
     - ``ndr_exposure`` (0.085% at tt, at most 0.16% at the crossings).
   * - 58
     - The datasheet gave a next stage the read's timing only. After a sample command out_valid is
       high from 2.3 to 2.5 us when a read follows back to back, and a next stage on the read's
       timing would take the read's signal as the sample.
     - moderate
     - The datasheet states that the next stage takes OUTS while out_valid and out_single are high,
       keyed to out_valid, and resets its caps while SHS tracks. The ``next_stage`` bench was not
       extended to a sample command.
     - none
   * - 59
     - The plan's list of the mode table's columns lacked ``signal_out``, which the measurement needs.
     - minor
     - The measurement's column list is the table's definition, and the model's bench writes it.
     - tests of ``measure/nondestructive.py``.
