Noise: gate-referred read noise after CDS, estimated from .noise at the signal sample
.include spice/pixel_switches.spice
.include spice/level_shifter.spice
.include spice/conveyor.spice
.include spice/amplifier.spice
.include spice/sampler.spice
.include spice/pixel.spice
.include spice/array.spice
.include spice/column.spice

* SUPPLIES
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}

.include bench/lib/references.spice
.include bench/lib/reset_idle.spice
.include bench/lib/select_static.spice
.include bench/lib/mode_static.spice

* PIXEL GATES
* Every gate is held directly by one noiseless bench source, as a photodiode node in hold.
Vpd pd 0 dc {vt_mrd + 0.47 + gate} ac 1

* HELD-SHARE PROBE
* No ac drive and no noise, except in the deck's own share measurement below.
Ishare 0 outs dc 0 ac 0

* COLUMN UNDER TEST
XDUT vdda vddl 0 vref vrst vcm irefc irefa
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11 rst12 rst13 rst14 rst15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ fb shrb shrt shsb shst
+ pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd
+ outr outs column

.param gate=0.5 row=15

.include bench/lib/threshold.spice

.control
set wr_singlescale
set wr_vecnames

* SWITCH STATES ASSUMED
* Signal sample tracking, reset sample holding, reset transistor off, row selected.
op
let vh = v(vdda)
set vh = "$&vh"
let vl = v(vddl)
set vl = "$&vl"
let states_ok = 1
if v(xdut.shsth) < 0.9*$vh
  let states_ok = 0
end
if v(xdut.shsbh) < 0.9*$vh
  let states_ok = 0
end
if v(xdut.shrth) > 0.1*$vh
  let states_ok = 0
end
if v(xdut.rstb15) < 0.9*$vh
  let states_ok = 0
end
if v(xdut.selh15) < 0.9*$vh
  let states_ok = 0
end
if v(xdut.fbh) < 0.9*$vh
  let states_ok = 0
end
if states_ok = 0
  echo "error: switch states differ from those the noise estimate assumes"
  quit 1
end
echo "switch_states_ok = 1"

* TRACKING NOISE AT THE SIGNAL SAMPLE
* The sample is the charge on the cap when its bottom plate opens, so the noise is taken across the
* cap. The last argument lists every device's share in the noise1 plot for the breakdown.
noise v(outs,xdut.xsamp.bots) vpd dec 20 1 1g 1
setplot noise1
set filetype=binary
write noise_spectra.bin all
let psd = onoise_spectrum^2
let gain = onoise_spectrum[0]/inoise_spectrum[0]
set gain = "$&gain"
wrdata noise_track.txt psd

* HELD WINDOW
* Bottom plate open, top gate still closed.
alter @vshsb[dc] = 0
op
if v(xdut.shsbh) > 0.1*$vh
  echo "error: bottom plate switch did not open for the held window"
  quit 1
end
noise v(outs) vpd dec 20 1 1g
setplot noise3
let psd = onoise_spectrum^2
wrdata noise_window.txt psd

* HELD SHARE
* A change of OUTS in the window is kept in the ratio of the capacitance that OUTS sees with its
* bottom plate floating to that with the bottom plate back on VCM, both with the top gate open.
* Both are read at the corner from a current driven into OUTS, so the ratio follows the sample
* cap, the next stage's load and the switches' junctions.
alter @vshst[dc] = 0
op
if v(xdut.shsth) > 0.1*$vh
  echo "error: top gate did not open for the share measurement"
  quit 1
end
alter @ishare[acmag] = 1
ac lin 1 100k 100k
let c_held = 1/(2*pi*100e3*mag(v(outs)))
set c_held = "$&c_held"
alter @vshsb[dc] = $vl
op
if v(xdut.shsbh) < 0.9*$vh
  echo "error: bottom plate switch did not close for the share measurement"
  quit 1
end
ac lin 1 100k 100k
let c_tied = 1/(2*pi*100e3*mag(v(outs)))
set c_tied = "$&c_tied"

* CDS TIMING
* Samples 2.8 us apart, and the held window of one 50 ns clock between a bottom plate opening and its
* top gate opening.
setplot new
let index = vector(1)
let gain = $gain
let dt = 2.8e-6
let tw = 50e-9
let c_held = $c_held
let c_tied = $c_tied
wrdata noise_params.txt gain dt tw c_held c_tied
.endc
.end
