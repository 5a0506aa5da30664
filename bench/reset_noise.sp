Reset noise: the sample that the end of RST leaves on PD, with VRST's share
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
.include bench/lib/select_static.spice
.include bench/lib/mode_static.spice
.include bench/lib/photodiodes.spice

* RESET OF ROW 15
* Row 15 is selected with the loop closed and its reset switch on, as at the end of RST in a read.
Vlogic_low logic_low 0 0
Vrst_high rst_high 0 {vddl}
Rrst0 logic_low rst0 1k
Rrst1 logic_low rst1 1k
Rrst2 logic_low rst2 1k
Rrst3 logic_low rst3 1k
Rrst4 logic_low rst4 1k
Rrst5 logic_low rst5 1k
Rrst6 logic_low rst6 1k
Rrst7 logic_low rst7 1k
Rrst8 logic_low rst8 1k
Rrst9 logic_low rst9 1k
Rrst10 logic_low rst10 1k
Rrst11 logic_low rst11 1k
Rrst12 logic_low rst12 1k
Rrst13 logic_low rst13 1k
Rrst14 logic_low rst14 1k
Rrst15 rst_high rst15 1k

* OTHER GATES
* Held at the middle of the window. Row 15's gate has no source, only its reset switch.
Vpd pd_src 0 {vt_mrd + 0.97}
Rpd0 pd_src pd0 1k
Rpd1 pd_src pd1 1k
Rpd2 pd_src pd2 1k
Rpd3 pd_src pd3 1k
Rpd4 pd_src pd4 1k
Rpd5 pd_src pd5 1k
Rpd6 pd_src pd6 1k
Rpd7 pd_src pd7 1k
Rpd8 pd_src pd8 1k
Rpd9 pd_src pd9 1k
Rpd10 pd_src pd10 1k
Rpd11 pd_src pd11 1k
Rpd12 pd_src pd12 1k
Rpd13 pd_src pd13 1k
Rpd14 pd_src pd14 1k

* DC HOLD OF ROW 15'S GATE
* With the reset switch off, PD15 has no DC path but junction leakage, and the operating point put
* it near 0 V at tt and failed at ff_hot_3v0. The inductor holds its DC level at the reset level
* and is open in every analysis here (6 Gohm at 1 Hz).
Vpd_hold pd_hold 0 {vt_mrd + vrst_shift + 1.47}
Lpd_hold pd_hold pd15 1g

* NOISE INPUT
* .noise needs an input source. This one drives nothing that the output sees.
Vprobe probe 0 dc 0 ac 1
Rprobe probe 0 1k noisy=0

* COLUMN UNDER TEST
XDUT vdda vddl 0 vref vrst vcm irefc irefa
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11 rst12 rst13 rst14 rst15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ fb shrb shrt shsb shst
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ outr outs column

.param row=15

.include bench/lib/threshold.spice

.control
op
let vh = v(vdda)
set vh = "$&vh"
if v(xdut.rstb15) > 0.1*$vh
  echo "error: reset switch of row 15 is not on"
  quit 1
end
if v(xdut.selh15) < 0.9*$vh
  echo "error: row 15 is not selected"
  quit 1
end
if v(xdut.fbh) < 0.9*$vh
  echo "error: drain loop is not closed"
  quit 1
end
let pd_v = v(pd15)
echo pd_v = $&pd_v
set pd_level = "$&pd_v"

* SAMPLED RESET
* The reset switch opens on a settled network, so the sample holds the whole of the PD node's noise
* power, not a CDS-weighted band. Up to 1 GHz as in the noise bench, because the kit's MOS noise
* keeps rising above it, and the reset edge filters that part. VRST's share has settled by then.
* A delta-reset pair holds two independent resets.
noise v(pd15) vprobe dec 20 1 1g 1
setplot noise2
let reset_sample_uv = onoise_total*1e6
let reset_vrst_uv = onoise_total_rvrst*1e6
let reset_pair_uv = sqrt(2)*reset_sample_uv
let reset_vrst_pair_uv = sqrt(2)*reset_vrst_uv
echo reset_sample_uv = $&reset_sample_uv
echo reset_vrst_uv = $&reset_vrst_uv
echo reset_pair_uv = $&reset_pair_uv
echo reset_vrst_pair_uv = $&reset_vrst_pair_uv

* READ-TIME COUPLING
* With the reset switch off, PD floats and sees VRST through MRS's n-well junction and its channel.
alter vrst_high dc = 0
op
if v(xdut.rstb15) < 0.9*$vh
  echo "error: reset switch of row 15 did not open"
  quit 1
end
let pd_read_v = v(pd15)
echo pd_read_v = $&pd_read_v
if abs(pd_read_v - $pd_level) > 1e-3
  echo "error: PD15 is not held at its reset level for the coupling"
  quit 1
end
alter @vvrst[acmag] = 1
ac lin 1 100k 100k
let vrst_coupling = mag(v(pd15))/mag(v(vrst))
echo vrst_coupling = $&vrst_coupling
.endc
.end
