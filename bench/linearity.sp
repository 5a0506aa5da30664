Linearity: CDS transfer curve over the gate window, sampled by the real switch sequence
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
.include bench/lib/column_instance.spice

* GATE STAIRCASE
* The reset level (top of the window) first, then 21 levels from the top down, 2.3 us each with
* 10 ns edges, so each level settles for 2.1 us as after a select. Every pixel gate follows, only
* the selected row counts.
Vpd pd_src 0 pwl(
+ 0 {vt_mrd + 1.47}
+ 4.500u {vt_mrd + 1.47 - 0.00}
+ 4.510u {vt_mrd + 1.47 - 0.05}
+ 6.800u {vt_mrd + 1.47 - 0.05}
+ 6.810u {vt_mrd + 1.47 - 0.10}
+ 9.100u {vt_mrd + 1.47 - 0.10}
+ 9.110u {vt_mrd + 1.47 - 0.15}
+ 11.400u {vt_mrd + 1.47 - 0.15}
+ 11.410u {vt_mrd + 1.47 - 0.20}
+ 13.700u {vt_mrd + 1.47 - 0.20}
+ 13.710u {vt_mrd + 1.47 - 0.25}
+ 16.000u {vt_mrd + 1.47 - 0.25}
+ 16.010u {vt_mrd + 1.47 - 0.30}
+ 18.300u {vt_mrd + 1.47 - 0.30}
+ 18.310u {vt_mrd + 1.47 - 0.35}
+ 20.600u {vt_mrd + 1.47 - 0.35}
+ 20.610u {vt_mrd + 1.47 - 0.40}
+ 22.900u {vt_mrd + 1.47 - 0.40}
+ 22.910u {vt_mrd + 1.47 - 0.45}
+ 25.200u {vt_mrd + 1.47 - 0.45}
+ 25.210u {vt_mrd + 1.47 - 0.50}
+ 27.500u {vt_mrd + 1.47 - 0.50}
+ 27.510u {vt_mrd + 1.47 - 0.55}
+ 29.800u {vt_mrd + 1.47 - 0.55}
+ 29.810u {vt_mrd + 1.47 - 0.60}
+ 32.100u {vt_mrd + 1.47 - 0.60}
+ 32.110u {vt_mrd + 1.47 - 0.65}
+ 34.400u {vt_mrd + 1.47 - 0.65}
+ 34.410u {vt_mrd + 1.47 - 0.70}
+ 36.700u {vt_mrd + 1.47 - 0.70}
+ 36.710u {vt_mrd + 1.47 - 0.75}
+ 39.000u {vt_mrd + 1.47 - 0.75}
+ 39.010u {vt_mrd + 1.47 - 0.80}
+ 41.300u {vt_mrd + 1.47 - 0.80}
+ 41.310u {vt_mrd + 1.47 - 0.85}
+ 43.600u {vt_mrd + 1.47 - 0.85}
+ 43.610u {vt_mrd + 1.47 - 0.90}
+ 45.900u {vt_mrd + 1.47 - 0.90}
+ 45.910u {vt_mrd + 1.47 - 0.95}
+ 48.200u {vt_mrd + 1.47 - 0.95}
+ 48.210u {vt_mrd + 1.47 - 1.00}
+ )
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
Rpd15 pd_src pd15 1k

* MODE
Vfb fb_src 0 {vddl}
Rfb fb_src fb 1k

* SAMPLER SEQUENCE
* Reset sample: tracks from the start, bottom plate opens at 2.0 us, top gate at 2.05 us.
* Signal sample: tracks from the start of each level (the first from time zero, so that it does not
* start from the operating point), bottom plate opens 2.1 us in, top gate 50 ns later, bottom plate
* back on VCM at 2.2 us, value read at 2.25 us.
Vshrt shrt_src 0 pwl(0 {vddl} 2.05u {vddl} 2.052u 0)
Rshrt shrt_src shrt 1k
Vshrb shrb_src 0 pwl(0 {vddl} 2u {vddl} 2.002u 0 2.1u 0 2.102u {vddl})
Rshrb shrb_src shrb 1k
Vshst_first shst_src shst_next pwl(0 {vddl} 2.2u {vddl} 2.202u 0)
Vshst shst_next 0 pulse(0 {vddl} 2.2u 2n 2n 2.148u 2.3u)
Rshst shst_src shst 1k
Vshsb shsb_src 0 pulse({vddl} 0 4.3u 2n 2n 0.098u 2.3u)
Rshsb shsb_src shsb 1k

.param row=0

.include bench/lib/threshold.spice

.control
set wr_singlescale
set wr_vecnames

* STAIRCASE
tran 2n 50.5u 0 10n
let level = 0
let vpd = vector(21)
let cds = vector(21)
while level < 21
  let at = 2.2u + level*2.3u + 2.25u
  meas tran vpd_at find v(pd_src) at=$&at
  meas tran outr_at find v(outr) at=$&at
  meas tran outs_at find v(outs) at=$&at
  let vpd[level] = vpd_at
  let cds[level] = outr_at - outs_at
  let level = level + 1
end
set transient = $curplot

setplot new
let level = vector(21)
let vpd = {$transient}.vpd
let cds = {$transient}.cds
wrdata linearity.txt vpd cds
.endc
.end
