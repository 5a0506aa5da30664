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
| Sequencer | `rtl/sequencer.sv` | clk rst_n start row[3:0] op fb_mode, sel[15:0] rst[15:0] fb_en shsb shst shrb shrt busy |

Every device is a kit device. The column holds 37 level shifters (RST and SEL of 16 rows, FB, SHRB,
SHRT, SHSB, SHST). The two reference currents, IREFC for the conveyor and IREFA for the amplifier,
are 5 uA at 27 C, proportional to absolute temperature, and are sunk into a diode in each block. No
block is self-biased, so there is no start-up circuit; the readout bench powers the column up from
zero supplies.

The sequencer reads one row a command at 20 MHz. From SEL: FB_EN and SHS tracking at 0.1 us, the
signal sample at 2.2 us (bottom plate, then top gate one clock later, then the bottom plate back on
VCM), the reset pulse from 2.3 to 2.8 us, SHR tracking from 2.8 us, the reset sample at 5.0 us and
deselect at 5.1 us. A reset-only command pulses RST for 0.5 us. With fb_mode low, FB_EN never rises
and the column is a plain conveyor.

## Running it

Two commands, from a clone on a machine with ngspice 45 (with d_cosim), Icarus Verilog, the IHP
SG13G2 kit under `$PDK_ROOT` and Python 3 with pip:

```
make readout    # reads rows 0 and 15 at typical under the sequencer, prints both CDS results and their match
make check      # pytest suite, block benches, `signoff run signoff/column.toml`, open items
```

Both install the Python packages in `requirements.txt` and build the co-simulated sequencer first.
`.ci/run` calls `make check` after installing `make` with apt.

The project needs the sign-off command `signoff`, installed on the machine. It runs the benches of
`signoff/column.toml` at the corners of the locked limits (`signoff/column.limits.toml`) and judges
each figure. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is listed in `signoff/pending`, which `make check` prints.

The block benches (`conveyor_zx`, `amplifier_ol`, `sampler_cds`, `level_shifter_edge`, `junctions`)
carry no row, so `signoff run` leaves them out. `make check` runs them at every corner with
`signoff sim` and prints their figures.

## Benches

Each bench is a plain ngspice deck in `bench/`. Python in `measure/` (numpy and scipy) computes what
a deck cannot, and `tests/` holds its pytest suite. Every deck finds V_T on a replica of MRD
(maximum-gm extrapolation at 50 mV, less 25 mV) and places the gate window from V_T + 0.47 V (gate 0)
to V_T + 1.47 V (gate 1). Below 27 C every deck lifts the lines back to the specification's 4 kohm.

| Bench | Figure | What it does |
|---|---|---|
| `linearity` | `inl_pct` | 21-level staircase over the window, sampled by the real SHS and SHR switches, OUTR - OUTS against the gate |
| `rowgain` | `gain_diff_pct` | DC gain at Z of rows 0 and 15 with both lines scaled by 1.25, prints the line resistance used |
| `fpn` | `gain_fpn_pct` | DC gain at Z of all 16 pixels in each of 5 fixed-seed mismatch samples |
| `settle` | `settle_us` | row 0 at the bottom of the window to row 15 at the top and back, SHS tracking for 10 us |
| `loop` | `pm_deg`, `pm_plain_deg` | loop broken at the amplifier output, both modes, unity-gain frequencies printed beside the margins |
| `noise` | `noise_uv` | .noise from 1 Hz at the signal sample, CDS weighting for 2.8 us, held-window share added |
| `supply` | `idd_ua` | transient, row 15 at the top of the window, mean supply and reference currents over 1 us |
| `readout` | `row_match_pct` | whole column with the sequencer in d_cosim (Icarus), power-up, rows 0 and 15 reset, exposed alike and read |
| `conveyor_zx` | `zx_3mhz_kohm` | conveyor X impedance at 3 MHz at the bottom of the window (planned at most 1.5 kohm) |
| `amplifier_ol` | `a0_db`, `ugf_mhz` | amplifier open loop into the conveyor's Y load |
| `sampler_cds` | `tau_ns`, `inl_sampler_pct` | sampler time constant and held-value linearity |
| `level_shifter_edge` | `delay_rise_ns`, `delay_fall_ns` | level shifter edges from a real logic gate |
| `junctions` | `drain_node_ff` | one pixel's drain node, showing the kit's computed junction areas (`mrd_ad_um2`) |

The readout deck cannot run the replica sweep before its transient, because d_cosim's simulator runs
one analysis a load. It holds its replica at the tt threshold current with a bench servo instead,
which places VRST within 55 mV of the other benches' window top at the other corners (50 mV
higher at ss_hot, 35 and 54 mV lower at ss_cold and ff_cold, in the CI run below).

The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis and its
devices are silent in transient.

## Results

These figures are from `signoff run signoff/column.toml` in one CI run (`bash .ci/run` with an empty
HOME, on a clean clone of commit 24a9c5c with 8 cores), and every one of them is from the schematic.
Each cell is the worst value at that corner over the row's rows, gates or mismatch samples. The
table was written from that run's `values.csv` by `doc/results_table.py`. A second CI run, on
commit 50ab259, gave the same table. Blank cells are corners at
which the locked limits do not judge the row. The stretch rows gate nothing.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Unit | From | Status |
|---|---|---|---|---|---|---|---|---|
| linearity | at most 2 | 1.054 | 1.242 | 1.456 | 1.012 | % | schematic | met |
| row_gain | at most 0.5 | 0.01889 | 0.03283 | 0.01597 | 0.01586 | % | schematic | met |
| gain_fpn | at most 2 | 0.3737 |  |  |  | % | schematic | met |
| settling | at most 2 | 1.404 | 1.401 | 1.561 | 1.202 | us | schematic | met |
| phase_margin | at least 60 | 77.16 | 75.5 | 77.87 | 76.05 | deg | schematic | met |
| phase_margin_plain | at least 60 | 87.2 | 87.31 | 87.45 | 86.93 | deg | schematic | met |
| read_noise | at most 450 | 535 | 643.6 | 415 | 456.1 | uV | schematic | missed |
| supply_current | at most 250 | 69.43 |  |  |  | uA | schematic | met |
| readout_typical | at most 0.5 | 0.07555 |  |  |  | % | schematic | met |
| readout | at most 0.5 | 0.07555 | 0.1042 | 0.1204 | 0.07469 | % | schematic | met |
| model | at most 1 | not run | not run | not run | not run | % | no bench yet | open |
| sequencer_bench | at most 0 | not run |  |  |  |  | no bench yet | open |
| sequencer_reset | at most 0 | not run |  |  |  |  | no bench yet | open |
| flow_violations | at most 0 | not run |  |  |  |  | no bench yet | open |
| flow_setup_slack | at least 0 | not run |  |  |  | ns | no bench yet | open |
| flow_hold_slack | at least 0 | not run |  |  |  | ns | no bench yet | open |
| read_noise_stretch | at most 300 (stretch) | 535 | 643.6 | 415 | 456.1 | uV | schematic | missed |
| row_gain_stretch | at most 0.2 (stretch) | 0.01889 | 0.03283 | 0.01597 | 0.01586 | % | schematic | met |

The same run's block benches (`make blocks`) gave a conveyor X impedance at 3 MHz of 0.55 kohm at
tt and 0.62 kohm at ss_hot, an amplifier unity-gain frequency of 0.92 to 1.17 MHz, a sampler time
constant of 115 to 174 ns and level shifter delays of at most 1.9 ns. The readout's CDS results at tt
were 426 and 426 mV against 400 mV planned.

### Run times

Wall time of each ngspice run in that CI run, with up to eight runs at once. The spec group took
338 s, the planted fault 13 s, and the whole of `.ci/run` about 6.5 minutes.

| Bench | Runs | Longest run | All runs |
|---|---|---|---|
| linearity | 8 | 100 s | 775 s |
| readout | 4 | 141 s | 551 s |
| fpn | 5 | 61 s | 286 s |
| noise | 12 | 20 s | 213 s |
| settle | 4 | 32 s | 124 s |
| loop | 24 | 5 s | 96 s |
| rowgain | 4 | 15 s | 56 s |
| supply | 1 | 12 s | 12 s |

The planted fault in `tests/faults/sense_from_x.patch` takes the amplifier's sense input from X, so
the loop holds X instead of the drain, as in a plain conveyor. With it the row gain difference at tt
with the line raised 25% is 11.6%, against 0.019% with the sense line (`signoff sim` of `rowgain` at
tt on the schematic, each way).

## Open items

`signoff/pending` lists every row that is not met, with its figure and reason, and every part of the
specification that is not built yet. The design failures met so far are in `doc/failures.rst`, and
the design review's findings with their coverage in `doc/design_review.rst`.

## Packages

The Python packages are numpy, scipy and pytest, from PyPI. Everything else (ngspice, Icarus
Verilog, the kit, `signoff`) is part of the machine.
