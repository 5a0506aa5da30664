# framereadout

A current-mode pixel column readout for a 3.3 V imaging chip on IHP SG13G2. Sixteen pixels share
one column line. Each pixel's readout transistor (MRD, an sg13_hv_nmos of 1.2 um / 8 um) works in
triode, so its current is linear in its gate voltage with a slope set by its drain voltage.
Drain-voltage feedback holds that drain at 0.4 V: a sense switch in the selected pixel returns the
drain on its own line to a folded-cascode amplifier, which drives the conveyor's Y node. The current
conveyor forces the column line from X and copies the current to Z, where a kit rppd resistor turns
it into a voltage. Two bottom-plate samples (signal first, reset second) give correlated double
sampling, and level shifters turn the 1.2 V sequencer outputs into 3.3 V switch drives.

The technique follows the feedback pixel of *Current Mode Image Sensor With Improved Linearity and
Fixed-Pattern Noise* (IEEE Transactions on Circuits and Systems I, 2014), sections II.B and III.A. The
original biases its readout device in velocity saturation at 1.3 V of drain. Here the device works in
triode at 0.4 V, which leaves the 3.0 V supply room for the conveyor and the amplifier, and makes the
held drain voltage set the gain directly.

```
 PD[r]     pixel r of 16 (row 0 nearest the conveyor)
   |       MRD (triode) -- A --+-- MSL --- column line, 4 kohm / 3 pF ---- X  conveyor  Z --- sampler --- OUTR, OUTS
 MRS reset to VRST             +-- MSN --- sense line,  4 kohm / 3 pF --+     Y                 (CDS = OUTR - OUTS)
                                                                    K1 |     |
                                        VREF --- (+) amplifier (-) ----+     |
                                                 out --------------------------+
                                        K2 joins (-) to X instead while FB_EN is low
```

## Results

These figures are from `signoff run` in one CI run (`bash .ci/run` with an empty HOME, on a clean
clone of commit 682e248 with 8 cores). Later commits changed only documents. The column's rows simulate every leaf block (the conveyor, the amplifier, the pixel switches, the sampler and the
level shifter) as extracted from its layout (capacitance only), and the pixel's MRD and MRS and the
lines as schematics ("extracted core" below; the sign-off itself labels such a mixed run
"schematic"). The references carry the noise that the datasheet states. The model rows compare the
real-number model with that column, the logic rows are Icarus runs of the RTL, and the flow rows
come from the routed sequencer. Each cell is the worst value at that corner over the row's rows,
gates or mismatch samples. The tables were written from that run's folder by
`doc/results_table.py`. Blank cells are corners at which a row is not judged. The stretch rows gate
nothing.

Rows of the specification (`signoff/column.limits.toml`):

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Unit | From | Status |
|---|---|---|---|---|---|---|---|---|
| linearity | at most 2 | 0.9999 | 1.06 | 1.248 | 1.011 | % | extracted core | met |
| row_gain | at most 0.5 | 0.01605 | 0.04683 | 0.01267 | 0.01299 | % | extracted core | met |
| gain_fpn | at most 2 | 0.3734 |  |  |  | % | extracted core | met |
| settling | at most 2 | 1.478 | 1.814 | 1.81 | 1.165 | us | extracted core | met |
| phase_margin | at least 60 | 75.12 | 73.56 | 75.74 | 73.86 | deg | extracted core | met |
| phase_margin_plain | at least 60 | 84.86 | 85.02 | 85.05 | 84.37 | deg | extracted core | met |
| read_noise | at most 450 | 284.6 | 351.1 | 217.7 | 236.8 | uV | extracted core | met |
| supply_current | at most 250 | 108.3 |  |  |  | uA | extracted core | met |
| readout_typical | at most 0.5 | 0.0585 |  |  |  | % | extracted core | met |
| readout | at most 0.5 | 0.0585 | 0.0429 | 0.00634 | 0.0604 | % | extracted core | met |
| model | at most 1 | 0.1864 | 0.3387 | 0.2326 | 0.1324 | % | model | met |
| sequencer_bench | at most 0 | 0 |  |  |  |  | RTL with model | met |
| sequencer_reset | at most 0 | 0 |  |  |  |  | RTL | met |
| flow_violations | at most 0 | 0 |  |  |  |  | routed layout | met |
| flow_setup_slack | at least 0 | 27.8 |  |  |  | ns | routed layout | met |
| flow_hold_slack | at least 0 | 0.117 |  |  |  | ns | routed layout | met |
| read_noise_stretch | at most 300 (stretch) | 284.6 | 351.1 | 217.7 | 236.8 | uV | extracted core | missed |
| row_gain_stretch | at most 0.2 (stretch) | 0.01605 | 0.04683 | 0.01267 | 0.01299 | % | extracted core | met |

Rows of the project's own (`signoff/column.toml`):

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Unit | From | Status |
|---|---|---|---|---|---|---|---|---|
| next_stage_memory | at most 0.1 | 0.01036 |  |  | 0.01695 | % | extracted core | met |
| pd_disturb | at most 0.1 | 0.0011 | 0.0011 | 0.0013 | 0.0012 | % | extracted core | met |
| ndr_exposure | at most 0.5 | 0.08114 |  |  |  | % | extracted core | met |
| ndr_pair_disturb | at most 0.1 | 0.006768 |  |  |  | % | extracted core | met |
| ndr_reset | -10 to 10 | 0.4908 |  |  |  | % | extracted core | met |
| model_plain | at most 1 | 0.1177 | 0.128 | 0.1528 | 0.1522 | % | model | met |
| model_exposure | at most 1 | 0.5372 | 0.5761 | 0.3333 | 0.4469 | % | model | met |
| ndr_exposure_model | at most 0.5 |  | 0.2476 | 0.2033 | 0.1218 | % | model | met |
| ndr_reset_model | -10 to 10 |  | 0.2964 | 0.2526 | 0.277 | % | model | met |
| linearity_vrst_low | at most 2 |  |  |  | 1.819 | % | extracted core | met |
| linearity_vrst_high | at most 2 |  |  | 1.745 |  | % | extracted core | met |
| bright_flagged | at least 10 | 83.58 | 51.55 | 91.51 | 107.9 | mV | extracted core | met |
| bright_valid | at least 10 | 117.2 | 101.5 | 179 | 153 | mV | extracted core | met |
| phase_margin_dark | at least 60 | 74.68 | 73.23 | 75.2 | 73.19 | deg | extracted core | met |
| phase_margin_plain_dark | at least 60 | 84.53 | 84.78 | 84.64 | 83.89 | deg | extracted core | met |
| phase_margin_dark_mismatch | at least 60 | 74.49 |  |  |  | deg | extracted core | met |
| phase_margin_plain_dark_mismatch | at least 60 | 84.43 |  |  |  | deg | extracted core | met |
| settling_dark | at most 2 | 1.518 | 1.869 | 1.832 | 1.198 | us | extracted core | met |
| settling_dark_mismatch | at most 2 | 1.524 |  |  |  | us | extracted core | met |
| first_read | at most 0.5 | 0.1644 | 0.2652 | 0.04844 | 0.1255 | % | extracted core | met |
| power_up_ready | at most 8 | 4.167 | 3.062 | 4.955 | 5.623 | us | extracted core | met |
| ndr_noise | at most 450 | 296.4 | 365.1 | 229.7 | 246.4 | uV | extracted core | met |
| conveyor_x_impedance | at most 1.5 | 1.285 | 1.412 | 1.401 | 1.177 | kohm | extracted conveyor | met |
| amplifier_margin | at least 82.5 | 86.21 | 86.51 | 86.57 | 85.77 | deg | extracted amplifier | met |
| amplifier_unity_gain | 0.8 to 1.2 | 1.029 | 0.9145 | 0.9157 | 1.161 | MHz | extracted amplifier | met |
| sampler_time_constant | at most 270 | 216.4 | 264 | 257 | 175.5 | ns | extracted sampler | met |
| level_shifter_rise | at most 20 | 0.8989 | 1.732 | 1.514 | 0.5546 | ns | extracted level shifter | met |
| level_shifter_fall | at most 20 | 2.576 | 4.46 | 3.472 | 1.681 | ns | extracted level shifter | met |
| drain_junction_area | at least 0.1 | 0.408 | 0.408 | 0.408 | 0.408 | um2 | schematic pixel | met |
| follower_margin | at least 45 | 51.81 | 52.98 | 54.11 | 48.65 | deg | extracted core | met |
| follower_margin_dark | at least 45 | 43.45 | 49.01 | 44.72 | 40.9 | deg | extracted core | missed |

The read noise at the crossings (`signoff/noise_crossings.toml`, extracted core, worst gate) was
440 uV at ss_hot_bcs and 387 uV at ff_hot_3v0, against 450 uV. The drawn cells' own
configurations each ended in `SIGNOFF PASS` in the same run: zero DRC errors, an LVS match and the
extracted row met at tt and two extremes. Their rows gave an X impedance at 3 MHz of 1.29, 1.41 and
1.18 kohm, an amplifier margin as a follower of 86.2, 86.5 and 85.8 degrees, an MSL on-resistance
of 0.80, 1.15 and 0.60 kohm, a sampler time constant at Z of 216, 264 and 176 ns (tt, ss_hot,
ff_cold), and level shifter delays of at most 0.90 and 2.58 ns at tt and 1.90 and 3.59 ns with
1.08 V of logic into 3.6 V at ss and -20 C (rise and fall). The readout's CDS results at tt were 527 mV on row 0, 526 mV on row 15 and 527 mV on row 15's
second read. The column's mean
gain at Z over the five fpn samples has a sigma of 0.34% of its mean. All four planted faults of
the column were caught.

The sample command's transistor bench gave, at tt, 0.081% of full scale for the pair against its
photodiode, 0.0068% for the row against its unselected twin across a pair, and a follow of the
reset level of 0.49% for the pair against 98.7% for the delta-reset read. The model under the
sequencer, fitted at each corner, gave the pair 0.17, 0.25, 0.20 and 0.12% (tt, ss_hot, ss_cold,
ff_cold) and a follow of at most 0.32%. The frame difference of two single samples 33.3 ms apart
met 450 uV at the four corners and at ff_hot_3v0, and missed it by 3 uV at ss_hot_bcs (453 uV),
which `signoff/pending` lists. The sign-off noted that the `sampler_cds` bench's operating point
converged only through ngspice's transient fallback. That bench holds no latch, and its figures
come from its transient.

At ss_hot gate 1 the read noise of 351 uV splits into the follower and its current source 184 uV,
the mirror 175 uV, MRD 140 uV, the X sink 115 uV, the amplifier 92 uV, the lines and pixel switches
86 uV, the load 56 uV, VREF 52 uV, VCM 29 uV, IREFC 22 uV, the sampler 13 uV and IREFA 2 uV (CDS
part 347 uV), and the held windows of both samples 52 uV with a held share of 0.040. The
references' part, which every column sharing them sees alike, is 64 uV there, and 56, 46 and
52 uV at tt, ss_cold and ff_cold. The next stage's memory without its reset was 2.67% of full scale at tt and 2.68% at ff_cold
(`memory_no_reset_pct`, CI run of e7f1c2d, which ran that case in CI; it now runs in `make next-stage-no-reset`).

### Run times

The whole of `.ci/run` took 19 minutes (1112 s) in that run. The column's rows took 893 s and its
four planted faults 112 s, with up to eight runs at once on 8 cores. The drawn cells'
configurations and the crossings' noise then ran side by side in 55 s, and the apt step, the
tests and the layout took 51 s before. The column's runs add up to 119 CPU-minutes, and the
readout, whose 20 MHz clock edges set its time steps, takes a fifth of them. Each run below is
timed from the start of its log to its folder's last file.

The CI run of 1245fdc, whose netlists differ from these only in the conveyor's extracted wiring
(the same devices and nets), took 889 s with the column's rows in 676 s and their runs in
91 CPU-minutes, and a CI run of 7f91f43 took 936 s. Why this run took longer was not traced. The
same `.ci/run` on a clean clone of 93a9bae, the tree before the decks' new step settings and the
side-by-side configurations, took 1216 s (the column's rows 965 s, their runs 129 CPU-minutes).
The CI runs of 519985f and fa7429e took 38 and 41 minutes on an earlier machine, about half as
fast for the same tree. At tt with up to four runs at once, a linearity run took 77 s with the new
settings against 147 s with the old, and a bright run 45 s with 100 ns steps and the default
trtol against 63 s (outside CI, see the design failures).

| Bench | Runs | Longest run | All runs |
|---|---|---|---|
| readout | 4 | 422 s | 1597 s |
| linearity | 12 | 126 s | 1262 s |
| noise | 12 | 51 s | 497 s |
| fpn | 5 | 103 s | 480 s |
| model_exposure | 4 | 118 s | 423 s |
| model | 4 | 115 s | 420 s |
| settle | 13 | 40 s | 415 s |
| bright | 8 | 57 s | 379 s |
| next_stage | 2 | 193 s | 359 s |
| loop | 42 | 11 s | 335 s |
| model_plain | 4 | 68 s | 228 s |
| follower | 24 | 10 s | 162 s |
| flow | 1 | 147 s | 147 s |
| pd_disturb | 4 | 44 s | 142 s |

## Blocks

| Block | File | Ports |
|---|---|---|
| Pixel switches (leaf) | `spice/pixel_switches.spice` | A COL SNS SEL VSS |
| Pixel | `spice/pixel.spice` | PD VRST RSTB SEL COL SNS VSS |
| Array | `spice/array.spice` | PD0..15 RSTB0..15 SEL0..15 COLX SNSX VRST VSS |
| Conveyor (leaf) | `spice/conveyor.spice` | Y X Z IREF VDDA VSS |
| Amplifier (leaf) | `spice/amplifier.spice` | INP SNS XS OUT FB FBB IREF VDDA VSS |
| Sampler (leaf) | `spice/sampler.spice` | Z OUTR OUTS SHRT SHRTB SHRB SHST SHSTB SHSB VCM VDDA VSS |
| Level shifter (leaf) | `spice/level_shifter.spice` | IN OUT OUTB VDDL VDDA VSS |
| Column (top) | `spice/column.spice` | VDDA VDDL VSS VREF VRST VCM IREFC IREFA RST0..15 SEL0..15 FB SHRB SHRT SHSB SHST PD0..15 OUTR OUTS |
| Sequencer | `rtl/sequencer.sv` | clk rst_n start row[3:0] op fb_mode, sel[15:0] rst[15:0] fb_en shsb shst shrb shrt busy out_valid out_row[3:0] busy_starts[3:0] |
| Real-number model | `rtl/column_model.sv` | sel[15:0] rst[15:0] fb_en shsb shst shrb shrt light[16], outr outs gate[16] |

Every device is a kit device. The column holds 37 level shifters (RST and SEL of 16 rows, FB, SHRB,
SHRT, SHSB, SHST). The two reference currents, IREFC for the conveyor and IREFA for the amplifier,
are 5 uA at 27 C, proportional to absolute temperature, and are sunk into a diode in each block. No
block is self-biased, so there is no start-up circuit. The readout bench powers the column up from
zero supplies and prints the time that X takes to settle.

The conveyor is a flipped voltage follower whose shunt feeds a low-voltage cascode mirror. The
mirror has four output units, each a copy of its input unit, so Z carries four times the X current
into a quarter of the load (25 kohm), which halves the output devices' and the load's noise against
the signal. Each mirror unit has an 11 kohm rppd in its source, and the cascode bias follows the
signal through a quarter-size leg into a replica stack, so the units stay saturated over the whole
window with their source drop. The X sink takes about 1 uA more than the follower carries, so the
shunt keeps conducting with the pixel off or no row selected. A 750 ohm rppd between the follower
and the port X keeps the column line's capacitance out of the follower's own loop. The output gates
and a 0.95 pF cap on the mirror's diode node put the mirror pole near 1 MHz, which keeps the
follower's noise above the drain loop's bandwidth out of Z. The sampler's 7.4 pF caps set a time
constant at Z of 216 ns at tt and 264 ns at ss_hot (`sampler_time_constant`, CI run of 682e248),
which buys read noise with settling margin.

## Sequence

The sequencer runs one command at a time at 20 MHz. Times are from SEL of the row.

| Step | Read (op = 00) | Reset command (op = 01) | Sample command (op = 10) |
|---|---|---|---|
| SEL rises | 0 | 0 | 0 |
| FB_EN rises (fb_mode high) | 0.1 us, SHS tracks | 0.1 us, sampler idle | 0.1 us, SHS tracks |
| Signal sample: bottom plate, top gate one clock later, bottom plate back on VCM | 2.2 us | none | 2.2 us |
| RST pulse | 2.3 to 2.8 us | 2.3 to 2.8 us | none |
| SHR tracks | 2.8 us | none | none |
| Reset sample | 5.0 us | none | none |
| SEL and FB_EN fall | 5.1 us | 2.85 us | 2.3 us, with SHSB back on VCM |

Selecting a row lifts its drain from 0 V to VREF, and MRD's channel couples about 0.12 V of that
step into PD. Deselecting takes it back. Every reset therefore ends with the row selected and the
drain held at VREF, and a reset command uses the read's own timing from SEL to the end of RST, so
the step cancels for a dark pixel between the deselect that starts an exposure and the select that
reads it. The coupled share falls with the gate (0.304 at the top of the window, 0.219 at the
bottom, tt, the `model` bench's path deck in the CI run of 682e248), so a full-scale exposure keeps
about 34 mV of it. The datasheet gives the exposure-referred transfer that follows, from the model.
With fb_mode low, FB_EN never rises and the column is a plain conveyor whose X end, not the drain,
is held at VREF. A change of fb_mode between frames leaves part of the step in the first read of
each row (about 1.3% of full scale on row 15 at tt, the sequencer bench's marked reads in the CI run
of 682e248). The sequencer bench marks those reads and holds each one to the kick that the model
predicts, within 0.1% of full scale, and the datasheet states the case.

rst_n is asserted asynchronously and released through two flip-flops on clk. busy is high while
rst_n is low and for those two clocks, and a start while busy is ignored. op = 11 is no command: a
start with it while idle is dropped, busy stays low and no output moves. out_valid rises with
SHRB's return to VCM at 5.1 us after a read, and with SHSB's return at 2.3 us after a sample
command. It falls when the next read's or sample command's SHS starts tracking, 0.1 us after its
SEL, which is 200 ns back to back after a read. The next stage takes the pair on a clock edge after
out_valid rises. out_row holds the row of that pair. out_single is 0 for a read's pair and 1 after a
sample command, when OUTS alone holds the sample and OUTR still holds an older reset sample. A reset
command leaves out_valid, out_row and out_single unchanged. busy_starts counts starts that come
while a command runs, up to 15, and reset clears it.

The sample command reads a row without resetting it. Two of them, one right after the reset that
starts an exposure and one at its end, differ by the exposure alone, so the reset level, its kT/C
noise, VRST's noise and MRD's offset cancel in their difference, which the next stage takes from a
frame memory. It holds nothing in the reset sample cap, because a second sample of the column with
no row selected would add a white-noise sample to each end of the frame difference (406 against
297 uV at tt, `make mode-noise`). The frame difference keeps the column's noise below about 10 kHz.
Its noise is 297 uV at tt against 491 uV for a delta-reset read with both of its resets, and four
samples at each end take it to 162 uV. Under steady light a sample pair counts the light between its
samples and a delta-reset read loses the 2.2 us after its own RST, so for an exposure T from the end
of the reset the pair gives (T - t1) / (T - 2.2 us) of the read's result, with t1 = 2.35 us after a
reset command. The datasheet describes the mode and what the next stage must do.

A next stage that samples the pair onto capacitors must reset them to a fixed level before each
sample. A cap that keeps the previous pair shares 0.2 / (7.46 + 0.2) of it with the held samples,
about 2.7% of the difference between rows, more than the linearity row allows. The reset leaves a
gain common to both samples and an offset that cancels in OUTR - OUTS, and the `next_stage_memory`
row holds what remains.

The photodiode keeps integrating from the end of RST to the reset sample, 2.2 us later, and that
charge lowers the reset sample. Under steady light L the CDS result is therefore proportional to
L (T - 2.2 us), with T from the end of the previous reset to the signal sample: 97.3% of the
exposure in a frame of 16 back-to-back reads, and 52% for a row read back to back with itself.

A pixel under strong light saturates its signal sample (MRD off) and keeps integrating from its
reset to the reset sample, so its CDS result falls, and near 55 L0 it reads as dark. OUTS of a
saturated pixel is Z with no pixel current, so the next stage must read a pair as full scale
whenever OUTS is below V_FLAG = 0.181 V. The `bright` rows hold both sides of V_FLAG at every
corner.

## Running it

Two commands, from a clone on a machine with ngspice 45 (with d_cosim), Icarus Verilog, KLayout, the
OpenROAD flow scripts under `$FLOW_HOME` (with Yosys and OpenROAD), the IHP SG13G2 PDK under
`$PDK_ROOT` and Python 3 with its venv module (Debian's `python3-venv`):

```
make readout    # reads rows 0 and 15 at typical under the sequencer, prints both CDS results and their match
make check      # pytest suite, the drawn cells, `signoff run` on every configuration in signoff/, open items
```

Both install the Python packages in `requirements.txt` into a virtual environment in `build/venv`,
build the co-simulated sequencer and draw the core (`make layout`) first. Every measurement runs from
that environment, because a Debian Python refuses a system-wide pip install. `.ci/run` calls
`make check` after installing `make` and `python3-venv` with apt.
`make check` runs the column's configuration alone, because its runs fill every core, and then
the other configurations side by side, printing each one's output once all have ended.

Longer runs stay outside CI and record their results:

| Target | What it does | Record |
|---|---|---|
| `make records` | the model bench at the four corners for each corner's parameters, then from the model a transfer curve of 101 levels on rows 0 and 15 and full frames of 16 rows at five exposures with feedback on and off | `runs/model/` |
| `make design-note` | MRD alone at the four corners (`bench/device.toml`), the design note's tables and pictures | `runs/mrd_region/`, `doc/design_note.rst` |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges | `doc/crossings.rst` |
| `make flow` | the sequencer through the stock OpenROAD flow, as the `flow` bench runs it | `build/flow/` |
| `make mode-noise` | the reset-noise deck and the noise bench at gate 1 at the four corners and the two noise crossings, for the sample command's noise beside the delta-reset read's | `runs/mode_noise/noise.txt` |
| `make next-stage-no-reset` | the next-stage bench at tt and ff_cold without the next stage's reset, for the pair that it keeps | `build/next_stage_no_reset.txt` |
| `make lint` | Verilator lint of the sequencer | |

The project needs the sign-off command `signoff`, installed on the machine. It runs the benches of
each configuration at its corners and judges each figure. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which `make check` prints.

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/column.toml` | models | every row of the specification (`signoff/column.limits.toml`, a copy of the locked file) and the project's own rows, on the whole column with the drawn blocks extracted |
| `signoff/conveyor.toml` | analog | DRC, LVS and extraction of the conveyor, its X impedance at 3 MHz |
| `signoff/amplifier.toml` | analog | DRC, LVS and extraction of the amplifier, its margin as a follower, the planted layout fault |
| `signoff/pixel_switches.toml` | analog | DRC, LVS and extraction of one pixel's MSL and MSN, their on-resistance |
| `signoff/sampler.toml` | analog | DRC, LVS and extraction of the sampler, its time constant at Z |
| `signoff/level_shifter.toml` | analog | DRC, LVS and extraction of the level shifter, its delays, with a slow corner of its own (ss, wcs, -20 C, 1.08 V of logic into 3.6 V) |
| `signoff/noise_crossings.toml` | models | the read noise at the two crossings where it is highest, ss_hot_bcs and ff_hot_3v0, held to the specification's 450 uV, and the sample command's frame difference held to the same figure as the project's own row, drawn blocks extracted |

`make crossings` runs each block's shortest bench, the noise, settling, reset-noise, next-stage and sample-command benches once at
the crossings of the specification's ranges, outside CI (`bench/crossings.toml`). Its record is in
`doc/crossings.rst`. The column keeps its four locked corners. The two crossings at which the read
noise is highest, ss transistors with bcs passives at 85 C and 3.0 V (ss_hot_bcs) and ff at 85 C
and 3.0 V (ff_hot_3v0), have a small configuration of their own with the noise row, which CI runs.

## Model, design note and datasheet

`rtl/column_model.sv` is a real-number SystemVerilog model of the column. It holds MRD's triode
current at the held drain (VREF with FB_EN high, VREF less the line's drop with FB_EN low), the
select kick into a floating photodiode at three gate levels, the conveyor's copy with its X sink
excess and the mirror's pole, the drain loop's pole, the load, and the two samples with their gains
and offsets. Its parameters are named as in `doc/design_note.rst`. The `model` bench fits them at
each corner from block decks, runs the model in Icarus and compares it with the transistors over the
gate window. `model_plain` does the same with FB_EN low, and `model_exposure` after dark and lit
exposures of a floating photodiode, where the select kick counts. The defaults in the file are the
tt fit. `make records` uses the model for the runs too long for CI.

`doc/design_note.rst` shows with the kit's models why MRD works in triode at 0.4 V rather than in
velocity saturation at 1.3 V. `doc/datasheet.rst` is the column's datasheet, with every row at every
corner and the main curves (`doc/datasheet_plots.py` draws them from a sign-off run's folder).

## Layout

`layout/draw.py` draws every leaf block (the conveyor, the amplifier, one pixel's switches, the
sampler and the level shifter) from the PDK's PCells, one PCell at a time, with hand-placed wiring,
into `build/gds/CELL.gds`. It stops at once when `PDK_ROOT` is unset or the kit's SG13_dev PCell
library does not load. The conveyor's input unit stands in the middle of its four output units, in
the mirror row, the cascode row and the bank of their source resistors, each with dummies at both
ends. A 1 um substrate tie column stands beside each device of the conveyor's IREF row, whose 24.8
and 40 um fingers reach more than 20 um from the row's tie strip (the kit's rule LU.b). The
amplifier's input pair is common-centroid, and its folding sinks and PMOS mirror are interleaved
with dummies.

Each sample cap of the sampler is two 49.835 um MIM units, and the four units are crossed, so both
caps share one centroid, with a dummy column at each end tied to VSS. The reset path is the signal
path mirrored about the cell's centre line, and only Z, VCM and the rails cross it. Each path
reaches its upper unit from outside its dummy column, so no wire of one path runs beside a unit of
the other (0.65 fF from OUTR to OUTS, extracted). The 25 kohm load is five straight rppd legs in
series between two dummies. The level shifter is one cell, placed 37 times in the column, with its
input inverter in thin-oxide rows on VDDL.

`layout/plot.py` draws the pictures in `doc/`. The schematics carry no estimated wire loads, because
the column's benches simulate the extracted netlists. The sizes are the bounding boxes of the
layouts and the wiring is the extracted capacitance that each cell's configuration gave in the CI
run of 682e248.

| Cell | Size | Extracted wiring | Picture |
|---|---|---|---|
| conveyor | 142.1 x 206.7 um | 1294 fF, about 460 fF of it on the rppd bodies' unconnected nodes | `doc/layout_conveyor.png` |
| amplifier | 205 x 124 um (mostly its 22 pF MIM) | 496 fF | `doc/layout_amplifier.png` |
| pixel_switches | 28.7 um2 | 2 fF | `doc/layout_pixel_switches.png` |
| sampler | 154.7 x 183.7 um | 337 fF, mostly the bottom plates to VSS (65 fF each) and the resistor bodies | `doc/layout_sampler.png` |
| level_shifter | 14.0 x 29.8 um | 32 fF | `doc/layout_level_shifter.png` |

## Benches

Each bench is a plain ngspice deck in `bench/`. Python in `measure/` (numpy and scipy) computes what
a deck cannot, and `tests/` holds its pytest suite. Every column deck finds V_T on a replica of MRD
(maximum-gm extrapolation at 50 mV, less 25 mV, in `bench/lib/threshold.spice`) and places the gate
window from V_T + 0.47 V (gate 0) to V_T + 1.47 V (gate 1). Below 27 C every deck lifts the lines
back to the specification's 4 kohm.

| Bench | Figure | What it does |
|---|---|---|
| `linearity` | `inl_pct` | 21-level staircase over the window, 1.5 us a level, sampled by the real SHS and SHR switches, OUTR - OUTS against the gate |
| `rowgain` | `gain_diff_pct` | DC gain at Z of rows 0 and 15 with both lines scaled by 1.25, prints the line resistance used |
| `fpn` | `gain_fpn_pct` | DC gain at Z of all 16 pixels in each of 5 fixed-seed mismatch samples |
| `settle` | `settle_us` | row 0 at the bottom of the window (or saturated, `low = -1.2`) to row 15 at the top and back, SHS tracking for 10 us |
| `loop` | `pm_deg`, `pm_plain_deg` | loop broken at the amplifier output, both modes, unity-gain frequencies printed beside the margins |
| `noise` | `noise_uv`, `noise_frame_uv` | .noise from 1 Hz across the signal sample cap with CDS weighting for 2.8 us, plus the held windows of both samples (`noise_held_uv`) with the held share measured at the corner from OUTS's capacitance (`held_share`), and the CDS part split by device group (`noise_mrd_uv`, `noise_mirror_uv`, `noise_sink_uv`, `noise_follower_uv`, `noise_amplifier_uv`, `noise_sampler_uv`, `noise_load_uv`, `noise_column_uv`, `noise_bench_uv`), and one group for each reference (`noise_vref_uv`, `noise_vcm_uv`, `noise_vrst_uv`, `noise_irefc_uv`, `noise_irefa_uv`) with their sum in power as `noise_shared_uv`, the part that every column sharing the references sees alike. An extracted conveyor's devices are mapped back to their schematic names by their nets, and `noise_conveyor_uv` keeps what maps to none (dummies). For the sample command, one sample alone (`noise_single_uv`), two samples 33.3 ms and 1 ms apart (`noise_frame_uv`, `noise_frame_1ms_uv`), the 33.3 ms difference's part below 10 kHz (`noise_frame_low_uv`), the same difference with four samples 2.4 us apart at each end (`noise_frame_n4_uv`), and the CDS pair's part below 10 kHz (`noise_cds_low_uv`) |
| `supply` | `idd_ua` | transient, row 15 at the top of the window, mean supply and reference currents over 1 us |
| `next_stage` | `memory_reset_pct`, `memory_no_reset_pct` | rows 0 and 15 read alternately at both ends of the window with the read's timing into a next stage of a 200 fF cap_cmim behind an hv NMOS switch on each output, sampling 5.15 to 5.25 us after SEL, with its caps reset to 0.6 V before each sample (`reset_rule = 0`, in `make next-stage-no-reset` outside CI, leaves them as they are). The change of a row's CDS result with the previous row, in % of a full scale taken in the same run, with the held share and the column's own part printed |
| `nondestructive` | `ndr_error_pct`, `pair_disturb_pct`, `ndr_reset_follow_pct`, `dr_error_pct`, `dr_reset_follow_pct`, `rate_ratio`, `gain_ratio` | row 15 under steady light of about 0.1 V/us, three equal cycles of a reset command, a sample command, a 1.2 us wait, a sample command and a read, with VRST moved before each reset by seeded amounts (numpy seed 16, 5 mV rms). After the transient a DC sweep gives OUTS tracking against PD over the window and 0.1 V above it, and every held output is referred to the gate through that curve. The pair against its photodiode's drop between its samples, the delta-reset read against its drop from the end of its reset, the pair's error against its reset level and the read's against its reset step, each mode's light rate, and row 15's change across each pair against row 14, unselected under the same light. Rows 14 and 15 have cap_cmim stand-in photodiodes |
| `pd_disturb` | `pd_change_pct` | row 15 sampled at the top of the window and near its bottom with no reset, against row 14, which is not selected and has the same light. Both photodiodes are cap_cmim stand-ins, because the kit diode's leakage changes with the select kick's bias |
| `bright` | `flagged_margin_mv`, `valid_margin_mv` | one transient with the read's timing: row 15 saturated under continuous light of 20 or 100 L0 (L0 = 0.72 nA fills the window in one back-to-back frame of 16 reads), read after a row 0 at the bottom of the window, each OUTS against V_FLAG |
| `readout` | `row_match_pct`, `first_read_pct`, `ready_us` | whole column with the sequencer in d_cosim (Icarus), power-up from zero, rows 0 and 15 reset by reset commands, exposed alike and read, then row 15 read again after its own reset |
| `follower` | `follower_pm_deg` | command bench: the conveyor's flipped-follower loop opened at the shunt gate in an edited copy of the netlist, Middlebrook's double injection, column line on X |
| `conveyor_zx` | `zx_3mhz_kohm` | conveyor X impedance at 3 MHz at the bottom of the window |
| `amplifier_ol` | `pm_deg`, `ugf_mhz` | amplifier alone into a conveyor's Y |
| `sampler_cds` | `tau_ns`, `inl_sampler_pct`, `injection_span_mv`, `pmos_share_top` | sampler time constant, held-value linearity, the held step against the tracked Z at each level and its span, and the top gate's PMOS share of the conductance at the top of Z's range |
| `level_shifter_edge` | `delay_rise_ns`, `delay_fall_ns` | level shifter edges from a real logic gate |
| `junctions` | `mrd_ad_um2` | one pixel's drain node, showing the PDK's computed junction areas |
| `ron` (`bench/pixel_switches_ron.sp`) | `ron_msl_kohm`, `ron_path_kohm` | MSL and MSN on-resistance at 10 uA |
| `model` | `error_pct` | command bench: block decks at the corner (`bench/mrd_region.sp` for MRD, `bench/model/path.sp` for the line, the select switch and the select kick at three gates, `bench/model/conveyor.sp` for the copy and the mirror pole, `sampler_cds`, `amplifier_ol`) give the model's parameters, then the transistors (`bench/model_transfer.sp`) and the model (`bench/model/transfer_tb.sv`, Icarus) read rows 0 and 15 at six gate levels with FB_EN high, largest difference in % of full scale |
| `model_plain` | `error_pct` | command bench: the same fit, then row 15 with FB_EN low, where the model's drain sits below VREF by the line's drop |
| `model_exposure` | `error_pct`, `model_ndr_error_pct`, `model_ndr_reset_follow_pct` | command bench: the same fit, then row 15 read with the read's timing after a dark exposure and two lit ones (`bench/model_exposure.sp`, photodiode floating, kit diode), against the model's settled results for the drops that the photodiode showed outside the select edges (`bench/model/exposure_tb.sv`), and after an exposure under light that stays on through its read, against the model run in time with the read's timing at the photodiode's rate (`bench/model/steady_tb.sv`). The lit results less the dark one are compared, so the diode's leakage in the selected phases cancels. Then the model under the sequencer runs the `nondestructive` bench's cycles (`bench/model/nondestructive_tb.sv`) and its figures are printed with a `model_` prefix |
| `sequencer` | `failures` | command bench (Icarus): the sequencer drives the model through frames in both modes, with shuffled rows, back-to-back commands, starts while busy and resets in mid-command. Every switch level is checked against the sequence table on every clock, with busy, out_valid, out_row and busy_starts, and each CDS pair against the model's settled result within 0.1% of full scale. The first read of each row after a change of fb_mode must match the select kick that the model predicts within the same 0.1%. Sample commands run in both modes, back to back with reads, reset commands and each other: no RST, SHR idle, out_single, op = 11 refused, each sample command's change of the gate within the spread of the model's select kick, and OUTS after a sample command equal to OUTS after a read's signal sample from the same gate within 0.1% of full scale |
| `reset` | `x_outputs` | command bench (Icarus): inputs at X or random under reset, output bits unknown during and after reset |
| `flow` | `violations`, `setup_slack_ns`, `hold_slack_ns` | command bench: `rtl/sequencer.sv` through the stock OpenROAD flow (ORFS, ihp-sg13g2) into `build/flow` at 20 MHz. Worst slack over the slow and fast Liberty with a 5% derate on the final layout and its RCX parasitics. Violations are detailed-route, antenna and the kit's KLayout minimal deck without its density rules |

The readout deck cannot run the replica sweep before its transient, because d_cosim's simulator
runs one analysis a load. It holds its replica at the tt threshold current with a bench servo
instead, which places VRST within 55 mV of the other benches' window top at the other corners. For
the same reason its first-read figure takes full scale as a constant, the smallest gain from gate
to held outputs that the linearity bench gives over the corners (0.640 V/V at ss_hot).

The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis and its
devices are silent in transient. Each held sample is (1 - s) times the tracked value plus s times
the value when its top gate opens, with s the held share, and both samples of a pair have such a
window. The estimate adds the pair's windows to the CDS part and leaves out their negative
correlation with the tracked value, which keeps it on the high side (`measure/noise.py`). It leaves
out the photodiode's reset noise. Delta-reset sampling leaves two independent resets in each CDS
pair. `make mode-noise` runs the reset-noise deck (.noise of PD with the reset switch on) and the
noise bench at the four corners and the two noise crossings into `runs/mode_noise/noise.txt`: the
pair is 349 to 459 uV. The datasheet gives the totals beside the sample command's frame difference.

## Planted faults

| Fault | Configuration | Caught by |
|---|---|---|
| `tests/faults/sense_from_x.patch`: the amplifier's sense input taken from X, so the loop holds X instead of the drain | column | `row_gain` |
| `tests/faults/pair_finger_crossed.patch`: one finger of the amplifier's input device XM1 drawn onto the FOLDM track | amplifier | LVS |
| `tests/faults/mode_drives_swapped.patch`: the amplifier's two mode-switch drives swapped at the top level, so with FB_EN low the loop holds the drain and with FB_EN high it holds X. The model's block fits cannot see this wiring | column | `model_plain` |
| `tests/faults/reset_sample_late.patch`: the reset sample's bottom plate opens one clock late, with its top gate | column | `sequencer_bench` |
| `tests/faults/sample_pulses_rst.patch`: the RST decode taken out of the read's and the reset command's branches, so a sample command pulses RST for one clock as its row deselects | column | `sequencer_bench` |

## Open items

`signoff/pending` lists every row that is not met, with its figure and reason, and every part of the
specification that is not built yet. The design failures met so far are in `doc/failures.rst`, and
the design reviews' findings with their coverage in `doc/design_review.rst`.

## Packages

The Python packages are numpy, scipy, pytest and matplotlib (for the pictures only), from PyPI,
installed into `build/venv` by `make setup`.
Everything else (ngspice, Icarus Verilog, Verilator, KLayout, the OpenROAD flow scripts with Yosys
and OpenROAD, the PDK, `signoff`) is part of the machine.
