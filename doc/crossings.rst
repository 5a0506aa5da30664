Crossings
=========

Before the corners were taken as closed, we ran each block's shortest bench once at the crossings
that the specification's ranges allow, outside CI. The corners are defined in
``bench/crossings.toml``, which sits outside ``signoff/`` so that CI does not run it:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Passives
     - VDDA
     - VDDL
     - Temperature
   * - ss_cold_3v6
     - ss
     - wcs
     - 3.6 V
     - 1.08 V
     - -20 C
   * - ff_hot_3v0
     - ff
     - bcs
     - 3.0 V
     - 1.08 V
     - 85 C
   * - ff_cold_wcs
     - ff
     - wcs
     - 3.6 V
     - 1.32 V
     - -20 C
   * - ss_hot_bcs
     - ss
     - bcs
     - 3.0 V
     - 1.08 V
     - 85 C

The command is ``make crossings``, which writes ``build/crossings.txt``. The run below was made on
the final conveyor and sampler schematics with the amplifier and the pixel switches extracted from
their layouts, before the conveyor was drawn. The pixel switches' bench (``ron``) was added to the
target after that run and was run on its own with the same corners. Nothing failed, so no block
was changed and no case was added as a row.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bound
     - ss_cold_3v6
     - ff_hot_3v0
     - ff_cold_wcs
     - ss_hot_bcs
   * - Conveyor X impedance at 3 MHz (kohm)
     - at most 1.5
     - 1.32
     - 1.18
     - 1.29
     - 1.21
   * - Amplifier margin (deg)
     - at least 82.5
     - 86.6
     - 85.7
     - 86.5
     - 85.8
   * - Amplifier unity gain (MHz)
     - 0.8 to 1.2
     - 0.92
     - 1.15
     - 0.95
     - 1.11
   * - Sampler time constant (ns)
     - at most 270
     - 257
     - 181
     - 256
     - 181
   * - Level shifter rise and fall (ns)
     - at most 20
     - 0.91, 1.43
     - 0.55, 1.31
     - 0.34, 0.76
     - 0.90, 1.82
   * - Follower loop margin, worst of rows 0 and 15 at gates 0 and 1 (deg)
     - at least 45
     - 50.8
     - 47.8
     - 49.8
     - 48.3
   * - MSL on-resistance (kohm)
     - at most 1.5
     - 0.68
     - 0.99
     - 0.59
     - 1.15
   * - MSL and MSN in series (kohm)
     - at most 4
     - 1.59
     - 2.33
     - 1.40
     - 2.70

The level shifter's worst case, 1.08 V of logic into 3.6 V at ss and -20 C, switches in under
1.5 ns. The follower loop's lowest margin is at ff and 85 C on row 15 at the top of the window.
