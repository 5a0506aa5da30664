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
column's noise, settling and next-stage benches, with the reset-noise deck. The run below was made
with every leaf block drawn and extracted (the conveyor, the amplifier, the pixel switches, the
sampler and the level shifter), the pixel's MRD and MRS and the lines as schematics, and the
references carrying the datasheet's noise, on 7 cores in 17 minutes.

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
     - 220
     - 387
     - 188
     - 440
   * - Its part shared by every column, worst gate (uV)
     -
     - 46
     - 75
     - 41
     - 84
   * - Settling, row 0 bottom to row 15 top and back (us)
     - at most 2
     - 1.80
     - 1.10
     - 1.82
     - 1.07
   * - Settling from a saturated row 0, worst of the nominal run and five mismatch samples (us)
     - at most 2
     - 1.82
     - 1.36
     - 1.84
     - 1.45
   * - Next stage's memory with its caps reset (%)
     - at most 0.1
     - 0.017
     - 0.005
     - 0.020
     - 0.010
   * - Next stage's memory without the reset (%)
     -
     - 2.69
     - 2.67
     - 2.69
     - 2.67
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
     - 256
     - 181
     - 256
     - 182
   * - Level shifter rise and fall (ns)
     - at most 20
     - 1.90, 3.59
     - 0.98, 3.01
     - 0.55, 1.68
     - 1.73, 4.46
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
   * - VRST's part of the reset noise, per pair (uV)
     -
     - 186
     - failed
     - 198
     - 179

The follower loop's margin with the pixel off misses 45 degrees on row 0 at ss_cold_3v6 and
ff_cold_wcs, as it does at the locked corners. That row stands unmet in ``signoff/pending`` with
its attempts in the design failures. Every other row holds. The reset-noise deck failed at
ff_hot_3v0 with a time step too small in its transient's operating point and gave no figure
there. It is outside CI and was not repeated.

An earlier run of this target, on the first conveyor, ran only the block benches and showed no
failure. The read noise was then 555 uV at ss_hot_bcs and 491 uV at ff_hot_3v0 (``noise`` bench,
gate 1, one held window counted). Both crossings are now held to the read-noise limit in CI by
``signoff/noise_crossings.toml``, and the second conveyor meets it there.

The drawn level shifter's worst case is 4.5 ns (falling, ss_hot_bcs), far inside its 20 ns. The read noise is highest at ss_hot_bcs, where the bcs passives give the shortest time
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

Reference currents at both ends of their tolerance
--------------------------------------------------

The datasheet allows IREFC and IREFA 3% either side of 5 uA at 27 C (PTAT). The benches scale
both currents together with ``iref_scale``, and we ran every bench whose figures the currents move
at 0.97 and 1.03, at the corners where each row is tightest, outside CI (``signoff sim
signoff/column.toml BENCH --corner CORNERS --at iref_scale=0.97``, and the same for the crossings'
noise). The conveyor, the amplifier and the pixel switches were extracted, the rest schematic, and
the references carried the datasheet's noise. The nominal column is the CI run that the README
names, except the two noise rows, which are runs with the datasheet's reference noise at scale 1.

.. list-table::
   :header-rows: 1

   * - Row, corners run
     - Bound
     - 0.97
     - 1.00
     - 1.03
   * - Amplifier unity gain, four corners (MHz)
     - 0.8 to 1.2
     - 0.891 to 1.131
     - 0.915 to 1.161
     - 0.939 to 1.190 (ss_hot voided, see below)
   * - Amplifier margin, four corners (deg)
     - at least 82.5
     - 85.8
     - 85.8
     - 85.7 (ss_hot voided)
   * - Conveyor X impedance at 3 MHz, four corners (kohm)
     - at most 1.5
     - 1.429
     - 1.413
     - 1.398
   * - Loop margin, ss_hot and ff_cold, every row's case (deg)
     - at least 60
     - 73.3
     - 73.3
     - 72.6
   * - Plain loop margin, ss_hot and ff_cold (deg)
     - at least 60
     - 83.8
     - 84.2
     - 83.7
   * - Follower margin, ff_cold, rows 0 and 15 at gates 0 and 1 (deg)
     - at least 45
     - 48.8
     - 48.7
     - 48.6
   * - Follower margin with the pixel off, ff_cold (deg)
     - at least 45
     - 40.4
     - 40.9
     - 41.4
   * - Settling, ss_hot, worst of the nominal run and the saturated cases (us)
     - at most 2
     - 1.875
     - 1.865
     - 1.895
   * - Read noise, ss_hot, worst gate (uV)
     - at most 450
     - 350.4
     - 350.4
     - 350.4
   * - Read noise, ss_hot_bcs, worst gate (uV)
     - at most 450
     - 439.2
     - 439.2
     - 439.2

Every row holds at both ends except the follower's margin with the pixel off, which misses at
ff_cold at every scale, as it does at the nominal current and stands in ``signoff/pending``. The
amplifier's unity-gain frequency sets the tolerance, because it follows IREFA. At 1.10 it reached
1.253 MHz at ff_cold, and at 0.90 it fell to 0.838 MHz at ss_hot, so a wider tolerance takes the
upper end of the window first. The amplifier bench at ss_hot and 1.03 was voided, because its
supply-current transient stopped on a time step too small at the reference diode's node. Its ac
part had printed 0.937 MHz and 86.5 degrees before that, and the run was not repeated.

Reset noise with VRST
---------------------

VRST is sampled onto PD when the reset switch opens, so its noise is reset noise. CDS does not
remove it, because a delta-reset pair holds two independent resets, and every column of a row is
reset from VRST at the same moment, so its part is row noise. ``bench/reset_noise.sp`` (in
``bench/crossings.toml``) holds row 15 selected with the loop closed and its reset switch on, and
takes the noise on PD up to 1 GHz. VRST at 10 nV/rtHz behind its resistor gave the following
(extracted core).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - Reset sample on PD, one reset (uV)
     - 283
     - 324
   * - VRST's share of it (uV)
     - 135
     - 126
   * - Pair of resets (uV)
     - 400
     - 458
   * - VRST's share of the pair (uV)
     - 191
     - 178
   * - VRST to a floating PD during the read, at 100 kHz
     - 0.30%
     - 0.32%

VRST's resistor takes its share of the switch's kT/C rather than adding to it, so the pair's total
stays near sqrt(2 kT / C). Its share grows with its source resistance against the reset switch's
on-resistance, a few kohm. During the read, VRST reaches the floating gate only through MRS's
n-well junction, 0.3% of it, which by estimate leaves under 0.1 uV per nV/rtHz of VRST in the
read noise. The noise bench holds PD with a noiseless source and shows none of it. The deck was
not run at ss_cold or ff_cold. At the crossings it gave 186, 198 and 179 uV of VRST's share per
pair at ss_cold_3v6, ff_cold_wcs and ss_hot_bcs, and failed at ff_hot_3v0 (see the table above).

Sample command's noise
----------------------

A sample command holds one sample with no reset sample beside it, and the next stage takes the
difference of two samples of one exposure. The reset level and its noise cancel in that difference,
but the column's offset and its noise below about 10 kHz do not, because the two samples are a frame
apart rather than 2.8 us. The noise bench estimates each combination from the spectra that it
already writes (``measure/noise.py``). The variance of a combination of samples is taken from the
tracking spectrum's correlation at the samples' spacings, integrated exactly over each interval of
the deck's grid, and each sample's held window is counted as in the read's pair. The band is the
deck's, from 1 Hz, so the single sample leaves out its noise below 1 Hz. The frame difference's
weight falls as f^2 below 1/T, so the band's lower end moves it by well under 1%.

The record below is ``runs/mode_noise/noise.txt``, written by ``make mode-noise``: the noise bench
at gate 1, where the read noise is highest, and the reset-noise deck, at the four corners and the
two noise crossings, drawn blocks extracted. Figures are gate-referred, in uV rms.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ss_hot_bcs
     - ff_hot_3v0
   * - Read, delta-reset CDS pair 2.8 us apart (``noise_uv``)
     - 285
     - 351
     - 218
     - 237
     - 440
     - 387
   * - Reset pair, two independent resets
     - 400
     - 458
     - 368
     - 349
     - 459
     - 440
   * - Delta-reset read with both resets
     - 491
     - 577
     - 427
     - 422
     - 636
     - 585
   * - One sample alone
     - 211
     - 260
     - 164
     - 175
     - 322
     - 283
   * - Two samples 33.3 ms apart (``noise_frame_uv``)
     - 297
     - 365
     - 230
     - 246
     - 453
     - 398
   * - Two samples 1 ms apart
     - 292
     - 360
     - 225
     - 243
     - 449
     - 394
   * - Part of the 33.3 ms difference below 10 kHz
     - 76
     - 93
     - 68
     - 62
     - 95
     - 85
   * - Mean of four samples 2.4 us apart at each end, 33.3 ms
     - 162
     - 198
     - 129
     - 134
     - 240
     - 212
   * - Estimate with the column sampled with no row selected at each end
     - 406
     - 500
     - 310
     - 338
     - 627
     - 551

The limit of 10 kHz splits the tracking spectrum's 1/f part from its white floor, which meet near
there at tt. A CDS pair 2.8 us apart weighs the noise below it by less than 0.031, and its part
there is 2.1 to 3.5 uV at these corners. The frame difference keeps it whole.

Decision on the second sample
-----------------------------

The sample command holds nothing in the reset sample cap. A second sample of the column with no row
selected would cancel the column's offset and its low-frequency part within each end, but each end
would then carry two white samples instead of one. We estimated that case from the same spectra as
the white part of the frame difference counted twice (four samples instead of two) with the
low-frequency part of a pair 2.8 us apart at each end, which assumes that the column with no row
selected has the tracking spectrum of a selected row. It gave 406 uV at tt and 627 uV at
ss_hot_bcs, against 297 and 453 uV for the difference of single samples, 1.35 to 1.38 times as
much at every corner. The low-frequency part that the second sample would remove is 62 to 95 uV, far less
than the white noise that it adds. The second sample would also need the loop to run with the
sense line floating. Averaging four sample commands at each end instead brings the frame difference
to 162 uV at tt and 240 uV at ss_hot_bcs.

The difference of single samples 33.3 ms apart is held to the specification's 450 uV by the
project's own rows ``ndr_noise`` and ``ndr_noise_crossing``. It was 453 uV at ss_hot_bcs, gate 1, and
that row stands in ``signoff/pending``.

Reset-noise deck at every corner
--------------------------------

The reset-noise deck now holds row 15's gate at the reset level through a large inductor while its
reset switch is off, so VRST's coupling is taken where the read sees it and the operating point
converges at ff_hot_3v0 (see the design failures). The coupling figures in the section above were
taken with PD near 0 V. The run of ``make mode-noise`` gave the following (extracted core).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ss_hot_bcs
     - ff_hot_3v0
   * - Reset sample on PD, one reset (uV)
     - 283
     - 324
     - 260
     - 247
     - 324
     - 311
   * - VRST's share of the pair (uV)
     - 191
     - 178
     - 187
     - 198
     - 179
     - 192
   * - VRST to a floating PD at the reset level, at 100 kHz
     - 0.33%
     - 0.38%
     - 0.36%
     - 0.29%
     - 0.38%
     - 0.31%

Sample command at the crossings
-------------------------------

The sample command's two benches ran once at the four crossings with ``make crossings``' corners
(``signoff sim bench/crossings.toml pd_disturb`` and ``nondestructive``, extracted core, the
benches of commit 4d9ce12). Every row that they hold is met there, as at the locked corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_3v6
     - ff_hot_3v0
     - ff_cold_wcs
     - ss_hot_bcs
   * - ``pd_change_pct``, one sample command (%)
     - 0.0008
     - 0.0012
     - 0.0010
     - 0.0012
   * - ``ndr_error_pct``, pair against its photodiode (%)
     - 0.067
     - 0.122
     - 0.028
     - 0.160
   * - ``pair_disturb_pct``, row against its twin across a pair (%)
     - 0.0046
     - 0.0087
     - 0.0041
     - 0.0098
   * - ``ndr_reset_follow_pct``, pair against its reset level (%)
     - 1.43
     - 0.49
     - 0.94
     - 0.63
   * - ``dr_reset_follow_pct``, delta-reset read against its reset step (%)
     - 98.3
     - 98.9
     - 98.9
     - 98.4
   * - ``rate_ratio``, the pair's light rate over the delta-reset read's
     - 0.993
     - 0.990
     - 0.993
     - 0.989

The pair's light rate is 0.7 to 1.1% below the delta-reset read's, here and at tt (0.8%), although
both count the same light. The difference was not traced. The pd_disturb runs are of commit
96dc0b7, whose bench is the same.
