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
* The reset level (top of the window) first, then 21 levels from the top down, 1.7 us each with
* 10 ns edges. Each level settles for 1.5 us, over 5.5 time constants of the slowest sampler.
* Every pixel gate follows, only the selected row counts.
Vpd pd_src 0 pwl(
+ 0 {vt_mrd + 1.47}
+ 3.900u {vt_mrd + 1.47 - 0.00}
+ 3.910u {vt_mrd + 1.47 - 0.05}
+ 5.600u {vt_mrd + 1.47 - 0.05}
+ 5.610u {vt_mrd + 1.47 - 0.10}
+ 7.300u {vt_mrd + 1.47 - 0.10}
+ 7.310u {vt_mrd + 1.47 - 0.15}
+ 9.000u {vt_mrd + 1.47 - 0.15}
+ 9.010u {vt_mrd + 1.47 - 0.20}
+ 10.700u {vt_mrd + 1.47 - 0.20}
+ 10.710u {vt_mrd + 1.47 - 0.25}
+ 12.400u {vt_mrd + 1.47 - 0.25}
+ 12.410u {vt_mrd + 1.47 - 0.30}
+ 14.100u {vt_mrd + 1.47 - 0.30}
+ 14.110u {vt_mrd + 1.47 - 0.35}
+ 15.800u {vt_mrd + 1.47 - 0.35}
+ 15.810u {vt_mrd + 1.47 - 0.40}
+ 17.500u {vt_mrd + 1.47 - 0.40}
+ 17.510u {vt_mrd + 1.47 - 0.45}
+ 19.200u {vt_mrd + 1.47 - 0.45}
+ 19.210u {vt_mrd + 1.47 - 0.50}
+ 20.900u {vt_mrd + 1.47 - 0.50}
+ 20.910u {vt_mrd + 1.47 - 0.55}
+ 22.600u {vt_mrd + 1.47 - 0.55}
+ 22.610u {vt_mrd + 1.47 - 0.60}
+ 24.300u {vt_mrd + 1.47 - 0.60}
+ 24.310u {vt_mrd + 1.47 - 0.65}
+ 26.000u {vt_mrd + 1.47 - 0.65}
+ 26.010u {vt_mrd + 1.47 - 0.70}
+ 27.700u {vt_mrd + 1.47 - 0.70}
+ 27.710u {vt_mrd + 1.47 - 0.75}
+ 29.400u {vt_mrd + 1.47 - 0.75}
+ 29.410u {vt_mrd + 1.47 - 0.80}
+ 31.100u {vt_mrd + 1.47 - 0.80}
+ 31.110u {vt_mrd + 1.47 - 0.85}
+ 32.800u {vt_mrd + 1.47 - 0.85}
+ 32.810u {vt_mrd + 1.47 - 0.90}
+ 34.500u {vt_mrd + 1.47 - 0.90}
+ 34.510u {vt_mrd + 1.47 - 0.95}
+ 36.200u {vt_mrd + 1.47 - 0.95}
+ 36.210u {vt_mrd + 1.47 - 1.00}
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
* start from the operating point), bottom plate opens 1.5 us in, top gate 50 ns later, bottom plate
* back on VCM at 1.6 us, value read at 1.65 us.
Vshrt shrt_src 0 pwl(0 {vddl} 2.05u {vddl} 2.052u 0)
Rshrt shrt_src shrt 1k
Vshrb shrb_src 0 pwl(0 {vddl} 2u {vddl} 2.002u 0 2.1u 0 2.102u {vddl})
Rshrb shrb_src shrb 1k
Vshst_first shst_src shst_next pwl(0 {vddl} 2.2u {vddl} 2.202u 0)
Vshst shst_next 0 pulse(0 {vddl} 2.2u 2n 2n 1.548u 1.7u)
Rshst shst_src shst 1k
Vshsb shsb_src 0 pulse({vddl} 0 3.7u 2n 2n 0.098u 1.7u)
Rshsb shsb_src shsb 1k

.param row=0

.include bench/lib/threshold.spice

.control
set wr_singlescale
set wr_vecnames

* STAIRCASE
save v(pd_src) v(outr) v(outs)
tran 2n 37.9u 0 10n
let level = 0
let vpd = vector(21)
let cds = vector(21)
while level < 21
  let at = 2.2u + level*1.7u + 1.65u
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
