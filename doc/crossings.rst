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

The command is ``make crossings``, which writes ``build/crossings.txt``. It runs each block's
shortest bench and, because the passives, the supply and the temperature move their rows, the
column's noise and settling benches. The run below was made on the second conveyor (drawn and
extracted), with the amplifier and the pixel switches extracted and the sampler, the level
shifters and the pixel schematic, on 3 cores in 9 minutes.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bound
     - ss_cold_3v6
     - ff_hot_3v0
     - ff_cold_wcs
     - ss_hot_bcs
   * - Read noise, worst gate (uV)
     - at most 450
     - 215
     - 380
     - 183
     - 432
   * - Settling, row 0 bottom to row 15 top and back (us)
     - at most 2
     - 1.79
     - 1.09
     - 1.81
     - 1.06
   * - Settling from a saturated row 0, worst of the nominal run and five mismatch samples (us)
     - at most 2
     - 1.81
     - 1.35
     - 1.83
     - 1.44
   * - Conveyor X impedance at 3 MHz (kohm)
     - at most 1.5
     - 1.38
     - 1.21
     - 1.34
     - 1.25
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
     - 255
     - 180
     - 254
     - 180
   * - Level shifter rise and fall (ns)
     - at most 20
     - 0.91, 1.43
     - 0.55, 1.31
     - 0.34, 0.76
     - 0.90, 1.82
   * - Follower loop margin, worst of rows 0 and 15 at gates 0 and 1 (deg)
     - at least 45
     - 54.0
     - 49.3
     - 52.7
     - 50.0
   * - Follower loop margin with the pixel off, worst of rows 0 and 15 (deg)
     - at least 45
     - 43.9
     - 46.2
     - 43.6
     - 46.8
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

The follower loop's margin with the pixel off misses 45 degrees on row 0 at ss_cold_3v6 and
ff_cold_wcs, as it does at the locked corners. That row stands unmet in ``signoff/pending`` with
its attempts in the design failures. Everything else holds.

An earlier run of this target, on the first conveyor, ran only the block benches and showed no
failure. The read noise was then 555 uV at ss_hot_bcs and 491 uV at ff_hot_3v0 (``noise`` bench,
gate 1, one held window counted). Both crossings are now held to the read-noise limit in CI by
``signoff/noise_crossings.toml``, and the second conveyor meets it there.

The level shifter's worst case, 1.08 V of logic into 3.6 V at ss and -20 C, switches in under
1.5 ns. The read noise is highest at ss_hot_bcs, where the bcs passives give the shortest time
constant at Z, and settling is slowest at the wcs corners.

Reset level tolerance
---------------------

VRST places the gate window, so a reset level off its nominal V_T + 1.47 V moves the whole window
with it. We ran the linearity bench on row 0 with VRST and the staircase moved together
(``vrst_shift``), at the four locked corners, outside CI, with the conveyor, the amplifier and the
pixel switches extracted and the sampler and the level shifters as schematics
(``signoff sim signoff/column.toml linearity --at vrst_shift=... --at row=0``). Figures are the
deviation from the best-fit line in % of full scale, against the specification's 2%.

.. list-table::
   :header-rows: 1

   * - vrst_shift
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - -60 mV
     - 1.55
     - 1.50
     - 1.58
     - 1.82
   * - -50 mV
     -
     -
     - 1.42
     - 1.67
   * - +50 mV
     -
     -
     - 1.67
     - 1.02
   * - +60 mV
     - 1.41
     - 1.45
     - 1.75
     - 1.08

The datasheet states a tolerance of 60 mV either side, which also covers the readout bench's own
servo (within 55 mV of the other benches' window top). CI holds the low end at ff_cold and the high
end at ss_cold, on rows 0 and 15 (``linearity_vrst_low`` and ``linearity_vrst_high``).
