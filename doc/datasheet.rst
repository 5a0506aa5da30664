Pixel column readout, IHP SG13G2
================================

The column reads 16 current-mode pixels on one column line for a 3.3 V imaging chip. Each pixel's
readout transistor (MRD) works in triode with its drain held at 0.4 V by drain-voltage feedback, so
its current is linear in the photodiode voltage with a gain that the held drain sets. A current
conveyor copies the pixel current to a resistor load, and two bottom-plate samples give correlated
double sampling (CDS). A 20 MHz sequencer orders reset, select, feedback enable and the two samples.

The figures in this list are from the CI run of 682e248 (see Electrical characteristics), except
those of ``make mode-noise``, a record made outside CI.

- 16 rows, a 1 V photodiode window and 0.64 to 1.09 V of CDS output for full scale over the corners
- transfer curve within 1.3% of full scale of its best-fit line, rows within 0.05% of each other in gain
- read noise at most 351 uV rms referred to the photodiode after CDS over the four corners (440 uV
  at the worst crossing) with the references' stated noise, estimated from .noise, and 349 to
  459 uV of photodiode reset noise on top (``make mode-noise``)
- a non-destructive sample command, whose frame difference carries no reset noise: 297 uV at tt
  against 491 uV for a delta-reset read with both resets, and 162 uV with four samples at each end
  (estimates from .noise, ``make mode-noise``)
- one row read every 5.2 us back to back, 108 uA from 3.3 V at tt
- analog supply 3.0 to 3.6 V, logic supply 1.08 to 1.32 V, -20 to 85 C

Block diagram
-------------

.. code-block:: text

    PD[r]     pixel r of 16 (row 0 nearest the conveyor)
      |       MRD (triode) -- A --+-- MSL --- column line, 4 kohm / 3 pF ---- X  conveyor  Z --- sampler --- OUTR, OUTS
    MRS reset to VRST             +-- MSN --- sense line,  4 kohm / 3 pF --+     Y                 (CDS = OUTR - OUTS)
                                                                       K1 |     |
                                           VREF --- (+) amplifier (-) ----+     |
                                                    out --------------------------+
                                           K2 joins (-) to X instead while FB_EN is low

    sequencer (1.2 V logic) --> 37 level shifters --> RST[15:0], SEL[15:0], FB, SHRB, SHRT, SHSB, SHST

The amplifier closes a loop around the conveyor in both modes. With FB_EN high it holds the selected
pixel's drain at VREF through the sense switch, and with FB_EN low it holds the conveyor's X end
there (plain conveyor). The conveyor's offset therefore stays inside the loop, and its accuracy lies
in the current copy from X to Z.

Z carries four times the X current, from four output units of the conveyor's mirror, into a 25 kohm
rppd load, and each sample cap is 7.4 pF. This halves the mirror's output noise and quarters the
load's against the signal, for about 36 uA more supply current at tt (108 uA in the CI run of
682e248, against 72 uA with a single output unit, from an earlier run that the project did not
record).

Pins
----

Analog block (``spice/column.spice``):

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Description
   * - VDDA, VSS
     - supply
     - analog supply, 3.0 to 3.6 V
   * - VDDL
     - supply
     - logic supply of the level shifters' inputs, 1.08 to 1.32 V
   * - VREF
     - reference
     - held drain voltage, 0.4 V
   * - VRST
     - reference
     - photodiode reset level, V_T of MRD plus 1.47 V (top of the window)
   * - VCM
     - reference
     - sample caps' bottom-plate level, 0.6 V
   * - IREFC, IREFA
     - current input
     - conveyor and amplifier bias, 5 uA each at 27 C, proportional to absolute temperature, sunk into the block
   * - RST0..RST15, SEL0..SEL15
     - logic input
     - photodiode reset and row select of each row, 1.2 V logic, active high
   * - FB
     - logic input
     - feedback enable (FB_EN), active high
   * - SHSB, SHST, SHRB, SHRT
     - logic input
     - bottom-plate switch (high: on VCM) and top gate (high: tracking) of the signal and reset samples
   * - PD0..PD15
     - analog
     - photodiode of each row, the MRD gate (about 60 fF with the bench's photodiode)
   * - OUTR, OUTS
     - analog output
     - held reset and signal samples, for a next stage of 200 fF each

Sequencer (``rtl/sequencer.sv``):

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - clk
     - input
     - 20 MHz clock
   * - rst_n
     - input
     - reset, asserted asynchronously and released through two flip-flops on clk
   * - start
     - input
     - one-clock command strobe, taken while idle
   * - row[3:0], op[1:0], fb_mode
     - input
     - command: row, read (op = 00), reset command (op = 01) or sample command (op = 10), drain
       feedback (fb_mode = 1) or plain conveyor. A start with op = 11 is not taken.
   * - sel[15:0], rst[15:0], fb_en, shsb, shst, shrb, shrt
     - output
     - switch drives, registered, to the level shifters
   * - busy
     - output
     - a command is running, further starts are ignored
   * - out_valid, out_row[3:0], out_single
     - output
     - OUTR and OUTS hold the CDS pair of the read of row out_row (out_single = 0), or OUTS alone
       holds the sample of a sample command of row out_row and OUTR is stale (out_single = 1)
   * - busy_starts[3:0]
     - output
     - starts ignored while busy, saturating at 15, cleared by reset

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typical
     - Max
     - Unit
   * - Analog supply VDDA
     - 3.0
     - 3.3
     - 3.6
     - V
   * - Logic supply VDDL
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Clock
     -
     - 20
     - 20
     - MHz
   * - Photodiode window below VRST
     - 0
     -
     - 1.0
     - V
   * - VRST less (V_T + 1.47 V)
     - -60
     - 0
     - 60
     - mV
   * - Noise of VREF, VCM and VRST, white
     -
     -
     - 10
     - nV/rtHz
   * - Source impedance of VCM, up to 10 MHz
     -
     -
     - 1
     - kohm
   * - IREFC and IREFA at 27 C (PTAT)
     - 4.85
     - 5
     - 5.15
     - uA
   * - Noise of IREFC and IREFA, white
     -
     -
     - 0.5
     - pA/rtHz
   * - Column line, end to end
     -
     - 4 / 3
     - 5 / 3.75
     - kohm / pF
   * - Load on OUTR and OUTS
     -
     - 200
     - 200
     - fF

Each maximum is the value at which the rows were judged. The signal sample falls 44 clocks after
SEL and the reset sample 100 clocks after it, and the settling rows hold at 20 MHz only, so a faster
clock shortens the settling time below what was shown. The row-gain row holds with the column line
raised 25%. The read-noise rows hold with 200 fF on each output, and a larger load raises the held
share of the noise (about 0.04 with 200 fF) and the charge shared when a top gate opens. A next
stage that samples OUTR and OUTS onto capacitors must reset each of them to a fixed level before
every sample (see Output valid).

Every bench drives the references with the noise above. VREF and VRST sit behind a resistor whose
thermal noise is 10 nV/rtHz at the corner's temperature. VCM keeps a 1 kohm source with its noise
added apart, because a source of several kohm would lengthen the time constant at Z and narrow the
noise bandwidth of every other part. IREFC and IREFA carry 0.5 pA/rtHz each, and the rows that the
currents move hold at both ends of their 3% tolerance (crossings record, outside CI). A buffered
reference, or a bias mirror with an RC on its gate and a degenerated output device, meets these
figures. VRST must
track MRD's threshold, because the window is placed from it. In the benches VRST is a reference at
V_T + 1.47 V, with V_T found on a replica of MRD at each corner. The linearity rows hold with VRST
and the window 60 mV low at ff_cold and 60 mV high at ss_cold, where each end gave its largest
deviation in a sweep of the four corners (``linearity_vrst_low``, ``linearity_vrst_high``).

Operation
---------

The sequencer runs one command at a time. Times are from SEL of the row, in 50 ns clocks.

.. list-table::
   :header-rows: 1

   * - Step
     - Read (op = 00)
     - Reset command (op = 01)
     - Sample command (op = 10)
   * - SEL rises
     - 0
     - 0
     - 0
   * - FB_EN rises (fb_mode high), SHS tracks
     - 0.1 us
     - 0.1 us, sampler idle
     - 0.1 us
   * - Signal sample: SHSB falls, SHST one clock later, SHSB back on VCM
     - 2.2 us
     - none
     - 2.2 us
   * - RST pulse
     - 2.3 to 2.8 us
     - 2.3 to 2.8 us
     - none
   * - SHR tracks
     - 2.8 us
     - none
     - none
   * - Reset sample: SHRB falls, SHRT one clock later
     - 5.0 us
     - none
     - none
   * - SEL and FB_EN fall
     - 5.1 us, with SHRB back on VCM, out_valid rises
     - 2.85 us, out_valid unchanged
     - 2.3 us, with SHSB back on VCM, out_valid and out_single rise
   * - Next command's SEL, back to back
     - 5.2 us
     - 2.95 us
     - 2.4 us

The signal sample is taken before the reset (delta-reset sampling). The result OUTR - OUTS is
positive and grows as the photodiode discharges. The photodiode keeps integrating from the end of
RST to the reset sample, 2.2 us later, and that charge lowers the reset sample, so it is lost from
the pair. Under steady light L the CDS result is proportional to L (T - 2.2 us), with T the time
from the end of the previous reset to the signal sample:

- a frame of 16 back-to-back reads has T = 82.6 us, and the pair keeps 97.3% of the exposure;
- a row read back to back with itself has T = 4.6 us and keeps 52%.

The model holds this case to the transistors in the ``model_exposure`` row (see Exposure and the
select kick). A pair whose OUTS is below V_FLAG = 0.181 V has a
saturated signal sample, and the next stage must read it as full scale (see Bright pixel under
Application notes). out_valid falls when the next read's or sample command's SHS starts
tracking, 0.1 us after its SEL, so back to back a CDS pair is valid for 200 ns. The next stage must
sample OUTR and OUTS while out_valid is high. busy is high while a command runs, while rst_n is
low and for two clocks after its release. A start while busy is ignored, and busy_starts counts
those that come while a command runs.

Every reset, in a read and in a reset command, happens with the row selected and its drain held, so
the charge that MRD's channel couples into PD at select and deselect cancels between the exposure's
start and its read for a dark pixel. After an exposure a part of it remains (see Application
notes).

Non-destructive read
~~~~~~~~~~~~~~~~~~~~

A 3T pixel can be sampled without being reset. The sample command selects the row, holds its
drain and takes the signal sample exactly as a read does, then deselects with no reset, 2.3 us
after SEL. Two sample commands of one exposure, one right after its reset and one at its end,
differ by the exposure alone. The reset level, its kT/C noise, VRST's noise, the reset switch's
injection and MRD's offset all cancel in that difference. The column's own offset and its noise
below about 10 kHz cancel only as far as they stay put over the frame.

A frame in this mode is run as follows:

- a reset command, then a sample command of the same row (its start sample);
- the exposure;
- a sample command at the end of the exposure (its end sample), which the next stage subtracts
  from the start sample that it keeps in a frame memory.

The next stage takes OUTS alone while out_single is high. OUTR still holds an older reset sample and
must be ignored. OUTS carries the column's offset and the Z level of the sample, both of which
cancel in the difference. OUTS holds the sample from 2.3 us after SEL, when out_valid rises, until
the next command's SHS starts tracking, 2.5 us after SEL when a command follows back to back. The
next stage must take OUTS in that window, keyed to out_valid rather than to a read's timing, because
a read that follows at once puts OUTS back on Z from 2.5 us. Its caps must be reset to a fixed level
before each sample, as for a read (see Next stage under Application notes), for example while SHS
tracks from 0.1 to 2.2 us. The sample command takes 2.35 us against the read's 5.15 us, so a row's
end sample, reset command and next start sample take 7.75 us.

We take nothing in the reset sample cap during a sample command. A second sample of the column
with no row selected would cancel the column's offset and low-frequency noise within the command,
but each end of the frame difference would then carry two white-noise samples instead of one, and
the loop would run with the sense line floating. The .noise estimate below gives 406 uV for that
scheme at tt against 297 uV for single samples, and 627 against 453 uV at ss_hot_bcs.

**Gain against the delta-reset read.** A sample pair counts the light between its two samples. A
delta-reset read counts it from the end of the reset to its signal sample, less the 2.2 us
between its own RST and its reset sample. For an exposure T from the end of a reset to the end
sample, the pair gives (T - t1) / (T - 2.2 us) of the delta-reset result, where t1 is the time from
the end of the reset to the start sample: 2.35 us after a reset command and 4.6 us after a read.
The two are within 0.2% of each other once T exceeds 100 us. The ``nondestructive`` bench shows
it under steady light: ``rate_ratio``, the pair's light rate over the delta-reset read's, was 0.992
at tt in the CI run, and ``gain_ratio`` 0.952 against 0.960 from the timing alone for its 3.6 us
pair 5.95 us after the reset.

**Photodiode disturbance.** Selecting a row lifts PD by the select kick (about 0.1 V) until the
deselect takes it back. Across one sample command the column moves a floating photodiode by at
most 0.0013% of full scale (``pd_disturb``, a linear stand-in photodiode, at every corner in the
CI run of 682e248 and at the crossings in the crossings record). The photodiode's own dark current changes with the lifted bias for the 2.3 us of the
command. With the kit's antenna diode, which leaks 0.2 nA at 27 C and 0.6 nA at 85 C, that moved
PD by 0.65 mV at tt and 1.8 mV at ss_hot (the same bench with the kit diode, run outside CI at
commit 22e80bb). For a photodiode of dark
current I_d(V) the term is about 2.3 us times 0.1 V times dI_d/dV over the node's 60 fF.

**Multiple sampling.** N sample commands back to back at each end of the exposure, averaged by
the next stage, divide the white part of the frame difference by sqrt(N). The part below 10 kHz
stays. Four samples at each end give 162 uV at tt and 240 uV at ss_hot_bcs (noise table below).

Electrical characteristics
--------------------------

Every figure below comes from ``signoff run`` in one CI run: ``bash .ci/run`` with an empty HOME on
a clean clone of commit 682e248, on 8 cores, in 19 minutes. Later commits changed only
documents.
Each cell is the worst value at that corner over the row's rows, gates or mismatch samples. A blank
cell is a corner at which the row is not judged. The read noise at the two crossings in
``signoff/noise_crossings.toml`` and the reset noise are in the application notes.

The From column gives the netlist behind each figure:

- extracted core: the whole column with every leaf block (the conveyor, the amplifier, the pixel
  switches, the sampler and the level shifters) extracted from its layout (capacitance only), and
  MRD with its reset switch and the lines as schematics. The references carry the noise that the
  operating conditions state. The sign-off labels such a mixed run "schematic".
- extracted conveyor, extracted amplifier, extracted sampler, extracted level shifter: the block's
  own bench on its extracted netlist.
- schematic, schematic pixel: the block's own bench on its schematic.
- model: the real-number model against the extracted core.
- RTL, RTL with model: logic simulations in Icarus.
- routed layout: the sequencer after the stock OpenROAD flow, with its extracted parasitics.

The read-noise rows are estimates from .noise (see Application notes). The stretch rows gate
nothing.

.. list-table:: Rows of the specification
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Unit
     - From
     - Status
   * - linearity
     - at most 2
     - 0.9999
     - 1.06
     - 1.248
     - 1.011
     - %
     - extracted core
     - met
   * - row_gain
     - at most 0.5
     - 0.01605
     - 0.04683
     - 0.01267
     - 0.01299
     - %
     - extracted core
     - met
   * - gain_fpn
     - at most 2
     - 0.3734
     -
     -
     -
     - %
     - extracted core
     - met
   * - settling
     - at most 2
     - 1.478
     - 1.814
     - 1.81
     - 1.165
     - us
     - extracted core
     - met
   * - phase_margin
     - at least 60
     - 75.12
     - 73.56
     - 75.74
     - 73.86
     - deg
     - extracted core
     - met
   * - phase_margin_plain
     - at least 60
     - 84.86
     - 85.02
     - 85.05
     - 84.37
     - deg
     - extracted core
     - met
   * - read_noise
     - at most 450
     - 284.6
     - 351.1
     - 217.7
     - 236.8
     - uV
     - extracted core
     - met
   * - supply_current
     - at most 250
     - 108.3
     -
     -
     -
     - uA
     - extracted core
     - met
   * - readout_typical
     - at most 0.5
     - 0.0585
     -
     -
     -
     - %
     - extracted core
     - met
   * - readout
     - at most 0.5
     - 0.0585
     - 0.0429
     - 0.00634
     - 0.0604
     - %
     - extracted core
     - met
   * - model
     - at most 1
     - 0.1864
     - 0.3387
     - 0.2326
     - 0.1324
     - %
     - model
     - met
   * - sequencer_bench
     - at most 0
     - 0
     -
     -
     -
     -
     - RTL with model
     - met
   * - sequencer_reset
     - at most 0
     - 0
     -
     -
     -
     -
     - RTL
     - met
   * - flow_violations
     - at most 0
     - 0
     -
     -
     -
     -
     - routed layout
     - met
   * - flow_setup_slack
     - at least 0
     - 27.8
     -
     -
     -
     - ns
     - routed layout
     - met
   * - flow_hold_slack
     - at least 0
     - 0.117
     -
     -
     -
     - ns
     - routed layout
     - met
   * - read_noise_stretch
     - at most 300 (stretch)
     - 284.6
     - 351.1
     - 217.7
     - 236.8
     - uV
     - extracted core
     - missed
   * - row_gain_stretch
     - at most 0.2 (stretch)
     - 0.01605
     - 0.04683
     - 0.01267
     - 0.01299
     - %
     - extracted core
     - met

.. list-table:: The project's own rows
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Unit
     - From
     - Status
   * - next_stage_memory
     - at most 0.1
     - 0.01036
     -
     -
     - 0.01695
     - %
     - extracted core
     - met
   * - pd_disturb
     - at most 0.1
     - 0.0011
     - 0.0011
     - 0.0013
     - 0.0012
     - %
     - extracted core
     - met
   * - ndr_exposure
     - at most 0.5
     - 0.08114
     -
     -
     -
     - %
     - extracted core
     - met
   * - ndr_pair_disturb
     - at most 0.1
     - 0.006768
     -
     -
     -
     - %
     - extracted core
     - met
   * - ndr_reset
     - -10 to 10
     - 0.4908
     -
     -
     -
     - %
     - extracted core
     - met
   * - model_plain
     - at most 1
     - 0.1177
     - 0.128
     - 0.1528
     - 0.1522
     - %
     - model
     - met
   * - model_exposure
     - at most 1
     - 0.5372
     - 0.5761
     - 0.3333
     - 0.4469
     - %
     - model
     - met
   * - ndr_exposure_model
     - at most 0.5
     -
     - 0.2476
     - 0.2033
     - 0.1218
     - %
     - model
     - met
   * - ndr_reset_model
     - -10 to 10
     -
     - 0.2964
     - 0.2526
     - 0.277
     - %
     - model
     - met
   * - linearity_vrst_low
     - at most 2
     -
     -
     -
     - 1.819
     - %
     - extracted core
     - met
   * - linearity_vrst_high
     - at most 2
     -
     -
     - 1.745
     -
     - %
     - extracted core
     - met
   * - bright_flagged
     - at least 10
     - 83.58
     - 51.55
     - 91.51
     - 107.9
     - mV
     - extracted core
     - met
   * - bright_valid
     - at least 10
     - 117.2
     - 101.5
     - 179
     - 153
     - mV
     - extracted core
     - met
   * - phase_margin_dark
     - at least 60
     - 74.68
     - 73.23
     - 75.2
     - 73.19
     - deg
     - extracted core
     - met
   * - phase_margin_plain_dark
     - at least 60
     - 84.53
     - 84.78
     - 84.64
     - 83.89
     - deg
     - extracted core
     - met
   * - phase_margin_dark_mismatch
     - at least 60
     - 74.49
     -
     -
     -
     - deg
     - extracted core
     - met
   * - phase_margin_plain_dark_mismatch
     - at least 60
     - 84.43
     -
     -
     -
     - deg
     - extracted core
     - met
   * - settling_dark
     - at most 2
     - 1.518
     - 1.869
     - 1.832
     - 1.198
     - us
     - extracted core
     - met
   * - settling_dark_mismatch
     - at most 2
     - 1.524
     -
     -
     -
     - us
     - extracted core
     - met
   * - first_read
     - at most 0.5
     - 0.1644
     - 0.2652
     - 0.04844
     - 0.1255
     - %
     - extracted core
     - met
   * - power_up_ready
     - at most 8
     - 4.167
     - 3.062
     - 4.955
     - 5.623
     - us
     - extracted core
     - met
   * - ndr_noise
     - at most 450
     - 296.4
     - 365.1
     - 229.7
     - 246.4
     - uV
     - extracted core
     - met
   * - conveyor_x_impedance
     - at most 1.5
     - 1.285
     - 1.412
     - 1.401
     - 1.177
     - kohm
     - extracted conveyor
     - met
   * - amplifier_margin
     - at least 82.5
     - 86.21
     - 86.51
     - 86.57
     - 85.77
     - deg
     - extracted amplifier
     - met
   * - amplifier_unity_gain
     - 0.8 to 1.2
     - 1.029
     - 0.9145
     - 0.9157
     - 1.161
     - MHz
     - extracted amplifier
     - met
   * - sampler_time_constant
     - at most 270
     - 216.4
     - 264
     - 257
     - 175.5
     - ns
     - extracted sampler
     - met
   * - level_shifter_rise
     - at most 20
     - 0.8989
     - 1.732
     - 1.514
     - 0.5546
     - ns
     - extracted level shifter
     - met
   * - level_shifter_fall
     - at most 20
     - 2.576
     - 4.46
     - 3.472
     - 1.681
     - ns
     - extracted level shifter
     - met
   * - drain_junction_area
     - at least 0.1
     - 0.408
     - 0.408
     - 0.408
     - 0.408
     - um2
     - schematic pixel
     - met
   * - follower_margin
     - at least 45
     - 51.81
     - 52.98
     - 54.11
     - 48.65
     - deg
     - extracted core
     - met
   * - follower_margin_dark
     - at least 45
     - 43.45
     - 49.01
     - 44.72
     - 40.9
     - deg
     - extracted core
     - missed

Typical curves
--------------

All curves are drawn by ``doc/datasheet_plots.py`` from the folder of the same CI run, with the
drawn core extracted.

.. figure:: datasheet_transfer.png

   CDS result against the photodiode (gate) voltage on rows 0 and 15 at the four corners, and its
   deviation from the best-fit line (``linearity`` bench, 21 levels).

.. figure:: datasheet_settling.png

   OUTS tracking Z after SEL, from row 0 at the bottom of the window to row 15 at the top
   (``settle`` bench). The dotted line is the 2 us limit. The signal sample is taken at 2.2 us.

.. figure:: datasheet_noise.png

   Output noise density at the tracking sample, referred to the photodiode, at ss_hot with the gate
   at the top of the window, in total and by device group (``noise`` bench, .noise). The extracted
   conveyor's devices are grouped by their schematic names, and its group ``conveyor`` holds only the
   dummies.

.. figure:: datasheet_loop.png

   Drain-loop gain on row 15 at the bottom and the top of the window at the four corners, broken
   at the amplifier's output (``loop`` bench). The legend gives each phase margin.

.. figure:: datasheet_power_up.png

   The conveyor's X node while both supplies rise from 0 V over the first 1 us (``readout``
   bench). The first command follows at 9 us.

Application notes
-----------------

Read noise
   The read-noise figure is an estimate from .noise, because ngspice has no periodic noise
   analysis and its devices are silent in transient. The output noise at the tracking sample is
   weighted by 4 sin^2(pi f T) for the 2.8 us between the two samples and referred to the
   photodiode by the column's gain. Each held sample also keeps a share s of the change of OUTS in
   the clock between its bottom plate opening and its top gate opening, and the windows of both
   samples are added. s is measured at each corner from OUTS's capacitance (0.041 at tt with 200 fF on
   each output, 0.040 at ss_hot with the sampler extracted). The estimate covers the column's own
   devices and the references at the noise that the operating conditions state. At ss_hot, gate 1,
   the CDS part of 347 uV splits into the follower and its current source 184 uV, the mirror
   175 uV, MRD 140 uV, the X sink 115 uV, the amplifier 92 uV, the lines and pixel switches 86 uV,
   the load 56 uV, VREF 52 uV, VCM 29 uV, IREFC 22 uV, the sampler 13 uV and IREFA 2 uV, with
   52 uV from the held windows.

   Every column of an imager shares VREF, VCM and the reference currents, so their part is the same
   in every column of a row and shows as row noise. The table gives each reference's gain to the
   read noise where the read noise is highest, and the shared part at each corner (``noise`` bench,
   worst gate, extracted core; the crossings from ``signoff/noise_crossings.toml`` and the
   crossings record). VRST is sampled onto PD at the end of RST, so its noise belongs to the reset
   noise below. The IREFC and IREFA parts are counted whole as shared, which is the high side.

   .. list-table::
      :header-rows: 1

      * - Reference
        - Gain at ss_hot_bcs, gate 1
        - Part at the stated noise (uV rms)
      * - VREF
        - 6.8 uV per nV/rtHz
        - 68
      * - VCM
        - 4.3 uV per nV/rtHz
        - 43
      * - IREFC
        - 53 uV per pA/rtHz
        - 26
      * - IREFA
        - 7.0 uV per pA/rtHz
        - 3.5

   .. list-table::
      :header-rows: 1

      * - Corner
        - Read noise (uV rms)
        - Shared part (uV rms)
      * - tt
        - 285
        - 56
      * - ss_hot
        - 351
        - 64
      * - ss_cold
        - 218
        - 46
      * - ff_cold
        - 237
        - 52
      * - ss_hot_bcs (crossing)
        - 440
        - 84
      * - ff_hot_3v0 (crossing)
        - 387
        - 75

Reset noise and the sample command's noise
   Delta-reset sampling leaves two independent photodiode resets in each CDS pair, the one before
   the exposure and the one before the reset sample. No circuit in the column removes them. Each
   reset leaves the reset switch's kT/C on the photodiode node, of which VRST's own noise at
   10 nV/rtHz takes 178 to 198 uV of the pair, as a share of the kT/C rather than in addition to it.
   VRST's part is row noise, and it falls as VRST's impedance at the array falls below the reset
   switch's on-resistance.

   The sample command's frame difference holds no reset. Its noise is one column sample at each
   end, taken a frame apart, and the column's noise below about 10 kHz is not cancelled over a
   frame, as it is in a CDS pair 2.8 us apart. The table gives, at the gate where the read noise is
   highest, the delta-reset read's CDS noise, the reset pair from .noise of the PD node with the
   reset switch on, their total, one sample alone, the difference of two samples 33.3 ms apart (30
   frames a second) and 1 ms apart, the 33.3 ms difference's part below 10 kHz, and the 33.3 ms
   difference with the mean of four sample commands 2.4 us apart at each end. Every figure is an
   estimate from .noise over the band from 1 Hz with the references' stated noise, drawn blocks
   extracted (``make mode-noise``, recorded in ``runs/mode_noise/noise.txt``). Photon shot noise and
   the photodiode's dark-current shot noise are not included.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Delta-reset read (uV rms)
        - Reset pair (uV rms)
        - Delta-reset total (uV rms)
        - One sample (uV rms)
        - Frame difference, 33.3 ms (uV rms)
        - Frame difference, 1 ms (uV rms)
        - Its part below 10 kHz (uV rms)
        - Four samples at each end (uV rms)
      * - tt
        - 285
        - 400
        - 491
        - 211
        - 296
        - 292
        - 76
        - 162
      * - ss_hot
        - 351
        - 458
        - 577
        - 260
        - 365
        - 360
        - 93
        - 198
      * - ss_cold
        - 218
        - 368
        - 428
        - 164
        - 230
        - 225
        - 68
        - 129
      * - ff_cold
        - 237
        - 349
        - 422
        - 175
        - 246
        - 243
        - 62
        - 134
      * - ss_hot_bcs (crossing)
        - 440
        - 459
        - 636
        - 322
        - 453
        - 449
        - 95
        - 240
      * - ff_hot_3v0 (crossing)
        - 387
        - 440
        - 585
        - 283
        - 398
        - 394
        - 85
        - 212

   The frame difference is held to 450 uV by the project's rows ``ndr_noise`` and
   ``ndr_noise_crossing``. It is met at the four corners and at ff_hot_3v0, and misses by 3 uV at
   ss_hot_bcs, where the delta-reset read's own CDS noise is 440 uV. That row is open.

Exposure and the select kick
   Selecting a row lifts its drain from 0 V to the held voltage, and MRD's channel charge couples
   part of that step into the floating photodiode. Deselecting takes it back. The coupled share
   falls with the gate, from 0.304 at the top of the window to 0.283 in the middle and 0.219 at the
   bottom (tt, ``model`` bench's path deck, CI run of 682e248), so after an exposure the select no
   longer cancels the deselect that followed the reset. A full-scale exposure reads about 34 mV of
   gate less than it integrated. The linearity row refers the CDS result to the photodiode's
   voltage, which holds this step. Referred to the exposure, the model's frames give a worst
   deviation from the best-fit line of 1.0 to 1.04% of full scale over six exposures at the four
   corners (``make records``, model). The step is the same on every row, so a flat-field gain
   calibration absorbs its gain part. The model is held to the transistors in this case by the
   ``model_exposure`` row, which reads row 15 after a dark exposure and two lit ones (about 0.45 and
   0.9 V) with the photodiode floating, and compares the lit results less the dark one. The same row
   reads an exposure under light that stays on through the read (about 0.1 V/us), whose reset sample
   falls by 0.21 V at tt, and compares it with the model run in time with the read's timing at the
   rate that the photodiode showed.

Change of fb_mode
   Within one mode the select kick cancels. When fb_mode changes between frames, each row was last
   reset with its drain at the other mode's level, so the first read of each row after the change
   keeps part of the kick. On row 15 at tt this is about 1.3% of full scale (the sequencer bench's
   marked reads, model, CI run of 682e248). Reset every row once in the new mode, or discard the
   first frame, before reading after a change of fb_mode.

Column gain spread
   The gain fixed-pattern noise over the 16 pixels is given above. The column's own gain, the mean
   over its 16 pixels, moves with the mismatch of what every row shares, chiefly the conveyor's
   mirror, and with the mean of the 16 MRDs. Over the five fixed-seed mismatch samples at tt the
   column's mean DC gain at Z has a sigma of 0.34% of its mean (``fpn`` bench, extracted core).

Output valid
   out_valid rises on the clock edge at which SHRB returns to VCM. The next stage must take OUTR
   and OUTS on a later clock edge while out_valid is high, because the held top plates settle within
   a few ns of that edge.

   The next stage's caps must be reset to a fixed level before each sample, for example while the
   column tracks its reset sample. When its switch closes, 200 fF against the sampler's 7.4 pF takes
   a share of 0.026, the same at every corner because both are cap_cmim. A cap that keeps the
   previous pair therefore moves a row's result by about 2.7% of the difference from the previous
   row, beyond the 2% linearity row. The reset leaves a gain of about 0.974 common to both samples
   and an offset that cancels in OUTR - OUTS. The ``next_stage`` bench reads rows 0 and 15
   alternately at both ends of the window into a 200 fF cap_cmim behind an hv NMOS switch on each
   output, closed from 5.15 to 5.25 us after SEL and reset to 0.6 V from 4.0 to 4.5 us. The row
   ``next_stage_memory`` holds the change of a row's result with the previous row, under the reset,
   to 0.1% of full scale (see Electrical characteristics for the figures, with the change without
   the reset printed beside them).

Sample switches
   The sampler's top gates are transmission gates whose PMOS has its bulk on VDDA. At the top of
   Z's range the PMOS carries 4.5% of the gate's conductance at tt, 22% at ss_hot and 0.3% at
   ff_cold, so the NMOS tracks Z and its channel charge is not cancelled. The bottom plate opens
   first, and the held value sits 0.69 to 1.50 mV above the tracked Z at tt, of which 0.81 mV
   changes over the window. That is about 0.06% of gain in OUTR - OUTS, and the two paths agree
   within 0.034 mV at equal levels (``sampler_cds``, extracted sampler, tt).

Saturated pixel
   A pixel discharged to 0 V carries no current. The conveyor's X sink takes about 1 uA more than
   its follower, so X keeps its local feedback and the drain loop keeps at least 73 degrees of
   margin. Settling from a saturated row 0 to row 15 at the top of the window takes at most 1.87
   us. The follower's own local loop keeps 40.9 degrees on row 0 at ff_cold with the pixel off,
   below the 45 degrees that the project holds over the window (see Open items).

Bright pixel
   A pixel under strong light saturates its signal sample (MRD off) and keeps integrating from its
   reset to the reset sample, 2.2 us later, so its CDS result falls and, near 55 times the light
   L0 that fills the window in one back-to-back frame of 16 reads (L0 about 0.72 nA), it reads as
   dark. OUTS of a saturated pixel is the conveyor's output with no pixel current. The next stage
   must read a pair as full scale whenever OUTS is below V_FLAG = 0.181 V. In the ``bright`` bench
   a saturated row 15 at 20 and 100 times L0 reads OUTS at most 0.130 V (ss_hot), 51 mV under
   V_FLAG, and row 0 at the bottom of the window reads OUTS at least 0.283 V (ss_hot), 102 mV over
   it (rows ``bright_flagged`` and ``bright_valid``, every corner). At the ss_hot_bcs crossing the
   valid level is 0.232 V, 51 mV over V_FLAG. A change of the conveyor's X sink excess or of the
   load moves both levels, and V_FLAG with them.

Power-up
   The column has no self-biased block, and the conveyor's cascode bias starts from the shunt's
   current through its leg. From zero supplies X settles within 10 mV of its idle value at most
   5.7 us after the supplies are up (ff_cold). The first command must come later.

References
   VRST must track MRD's threshold within 60 mV, because the window is placed from it. VREF and
   VCM are fixed.
   IREFC and IREFA must be proportional to absolute temperature, which holds the amplifier's
   unity-gain frequency and the loop's margin over temperature. Their tolerance of 3% is set by the
   amplifier's unity-gain frequency, which follows IREFA and reached 1.19 MHz at ff_cold and 1.03,
   against the 1.2 MHz that the loop's budget allows. At 1.10 it reached 1.25 MHz, and the rows that
   the currents move were not run there (crossings record, outside CI). Each reference's noise and
   its part in the read noise are under Read noise.

Layout
------

Every leaf block (the conveyor, the amplifier, one pixel's select and sense switches, the sampler
and the level shifter) is drawn from the PDK's PCells by ``layout/draw.py``. Each passes DRC and LVS
in its own sign-off configuration, and the column's benches simulate their extracted netlists
(capacitance only). MRD with its reset switch and the lines are simulated as schematics. The
sequencer is placed and routed by the stock OpenROAD flow on a 151 um square die. The sizes and
the extracted wiring below are from the cells' configurations in the CI run of 682e248.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Extracted wiring
   * - conveyor
     - 142.1 x 206.7 um
     - 1294 fF, about 460 fF of it on the rppd bodies' unconnected nodes
   * - amplifier
     - 205 x 124 um, mostly its 22 pF MIM compensation
     - 496 fF
   * - pixel switches
     - 28.7 um2
     - 2 fF
   * - sampler
     - 154.7 x 183.7 um
     - 337 fF, mostly the bottom plates to VSS (65 fF each) and the resistor bodies
   * - level shifter
     - 14.0 x 29.8 um
     - 32 fF

.. figure:: layout_conveyor.png

   Conveyor. The input unit stands in the middle of the four output units, in the mirror row and in
   the cascode row, with dummies at both ends. The five units' source resistors stand side by side
   in the same order, between dummies. A substrate tie column stands beside each device of the IREF
   row (top left), whose fingers reach more than 20 um from the row's tie strip.

.. figure:: layout_amplifier.png

   Amplifier. The input pair is common-centroid, and the folding sinks and the PMOS mirror are
   interleaved with dummies.

.. figure:: layout_pixel_switches.png

   One pixel's MSL and MSN.

.. figure:: layout_sampler.png

   Sampler. Each sample cap is two MIM units, and the four units are crossed so both caps share one
   centroid, with a dummy column at each end. The reset path mirrors the signal path about the
   centre line. The load's five rppd legs stand between two dummies.

.. figure:: layout_level_shifter.png

   Level shifter, placed 37 times in the column.

Real-number model
-----------------

``rtl/column_model.sv`` is a real-number SystemVerilog model of the column with the pins of the
analog block as logic and real ports. It holds MRD's triode current (the design note's equation)
at the held drain, VREF with FB_EN high and VREF less the drop across the line and the select
switch with FB_EN low, the select kick at three gate levels, the conveyor's copy with its X sink
excess, the mirror's pole, the drain loop's pole, the load, the two sample caps and the held
samples. Its defaults are the fit at tt. The ``model`` bench fits every parameter at each corner
from block decks of that corner, then compares the model with the transistors at six gate levels.
The drain loop's pole is taken from the closed loop's crossing in the column's own loop deck, on row
15 in the middle of the window (0.77 MHz at tt), not from the amplifier's unity-gain frequency.
``model_plain`` does the same with FB_EN low, and ``model_exposure`` after a dark and two lit
exposures of a floating photodiode.

The model takes the sample command through its inputs, as the sequencer drives them, and its
``reset_offset`` input moves each row's reset level. ``model_exposure`` also runs the
``nondestructive`` bench's cycles on the model under the sequencer with each corner's fit
(``bench/model/nondestructive_tb.sv``), and its rows hold the mode at the corners where the
transistor bench does not run. In the CI run the pair's error was 0.17, 0.25, 0.20 and 0.12% of
full scale (tt, ss_hot, ss_cold, ff_cold) against 0.081% on the transistors at tt, and its follow
of the reset level at most 0.32%. The model leaves a few mV on a floating gate across a sample
command, where the transistors leave 0.01 mV, so these rows read high (see the design review).

.. list-table:: Model against transistors, largest difference in % of full scale (CI run)
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - ``model``, rows 0 and 15, FB_EN high
     - 0.19
     - 0.34
     - 0.23
     - 0.13
   * - ``model_plain``, row 15, FB_EN low
     - 0.12
     - 0.13
     - 0.15
     - 0.15
   * - ``model_exposure``, row 15, floating photodiode, three exposures
     - 0.54
     - 0.58
     - 0.33
     - 0.45

The model's records (``make records``, outside CI) give, at the four corners:

.. list-table::
   :header-rows: 1

   * - Record
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Deviation from the best-fit line against the gate, 101 levels, rows 0 and 15 (% of full scale)
     - 1.22
     - 1.27
     - 1.50
     - 1.02
   * - Deviation against the exposure, 6 exposures, worst of 16 rows, FB_EN high (%)
     - 1.00
     - 1.04
     - 1.04
     - 1.00
   * - The same with FB_EN low (%)
     - 2.23
     - 2.14
     - 2.62
     - 2.35
   * - Gain difference between rows 0 and 15, FB_EN low (%)
     - 9.9
     - 8.3
     - 12.0
     - 14.0
   * - Gain spread over the 16 rows, sigma over mean, FB_EN low (%)
     - 3.1
     - 2.6
     - 3.8
     - 4.5

With FB_EN high the model holds every drain at VREF, so its rows differ in gain by under 0.05%, and
the transistors' row-gain bench is the measure of that. The plain conveyor lets
the drop across the line and the select switch move the drain, and row 15 loses 8 to 14% of gain
against row 0. The figures above come from ``runs/model/summary.txt``, made by ``make records``
with each corner's parameters from the ``model`` bench, and from the model alone.

Open items
----------

- The follower's local loop in the conveyor keeps 40.9 degrees of phase margin on row 0 at
  ff_cold with the pixel off (43.4 at tt, 44.7 at ss_cold), below the 45 degrees that the project
  holds over the window. A larger X sink excess raises the margin and the read noise together, and
  read noise binds at the ss_hot_bcs crossing. Five attempts on two conveyors are recorded in the
  design failures. The drain loop keeps 73 degrees or more in that case.
- The stretch read noise of 300 uV is missed at ss_hot (351 uV) and at both noise crossings. The
  stretch row gates nothing.
- The sample command's frame difference of two single samples 33.3 ms apart is 453 uV at the
  ss_hot_bcs crossing, 3 uV over the 450 uV that the project's row ``ndr_noise_crossing`` holds.
  Four samples at each end give 240 uV there.
- The model leaves a few mV on a floating gate across each sample command, where the transistors
  leave 0.01 mV. Its rows of the sample command read high by that much.
- A next stage's memory after a sample command followed by a read is not simulated, only its
  timing rule is stated.
- The exposure-referred deviation comes from the model. The transistors are compared with it at
  three exposures per corner (``model_exposure``), not over a fine staircase of exposures.
