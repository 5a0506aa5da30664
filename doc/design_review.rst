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
     - ``conveyor_zx`` (``zx_3mhz_kohm``, planned at most 1.5 kohm, run at every corner by
       ``make blocks``), and both margins at gate 0.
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
     - ``noise`` asserts the switch states it assumes (``switch_states_ok``). The sequencer's
       self-checking bench, which will check the order, is not built yet.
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
     - ``linearity``. The design note's device bench, which splits MRD's deviation into the edge
       and mobility parts, is not built yet.
   * - 8
     - An rhigh load and a wcs MIM take a 150 ns sampler time constant to 230 ns at ss_cold, and
       settling to 2.16 us.
     - moderate
     - The load is an rppd of 100 kohm and the time constant is 142 ns at tt and 169 ns at ss_cold.
     - ``sampler_cds`` (``tau_ns``) and ``settle`` at every corner.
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
