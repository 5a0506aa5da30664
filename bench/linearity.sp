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
Vpd pd_src 0 pwl(
+ 0 {vt_mrd + vrst_shift + 1.47}
+ 3.900u {vt_mrd + vrst_shift + 1.47 - 0.00}
+ 3.910u {vt_mrd + vrst_shift + 1.47 - 0.05}
+ 5.600u {vt_mrd + vrst_shift + 1.47 - 0.05}
+ 5.610u {vt_mrd + vrst_shift + 1.47 - 0.10}
+ 7.300u {vt_mrd + vrst_shift + 1.47 - 0.10}
+ 7.310u {vt_mrd + vrst_shift + 1.47 - 0.15}
+ 9.000u {vt_mrd + vrst_shift + 1.47 - 0.15}
+ 9.010u {vt_mrd + vrst_shift + 1.47 - 0.20}
+ 10.700u {vt_mrd + vrst_shift + 1.47 - 0.20}
+ 10.710u {vt_mrd + vrst_shift + 1.47 - 0.25}
+ 12.400u {vt_mrd + vrst_shift + 1.47 - 0.25}
+ 12.410u {vt_mrd + vrst_shift + 1.47 - 0.30}
+ 14.100u {vt_mrd + vrst_shift + 1.47 - 0.30}
+ 14.110u {vt_mrd + vrst_shift + 1.47 - 0.35}
+ 15.800u {vt_mrd + vrst_shift + 1.47 - 0.35}
+ 15.810u {vt_mrd + vrst_shift + 1.47 - 0.40}
+ 17.500u {vt_mrd + vrst_shift + 1.47 - 0.40}
+ 17.510u {vt_mrd + vrst_shift + 1.47 - 0.45}
+ 19.200u {vt_mrd + vrst_shift + 1.47 - 0.45}
+ 19.210u {vt_mrd + vrst_shift + 1.47 - 0.50}
+ 20.900u {vt_mrd + vrst_shift + 1.47 - 0.50}
+ 20.910u {vt_mrd + vrst_shift + 1.47 - 0.55}
+ 22.600u {vt_mrd + vrst_shift + 1.47 - 0.55}
+ 22.610u {vt_mrd + vrst_shift + 1.47 - 0.60}
+ 24.300u {vt_mrd + vrst_shift + 1.47 - 0.60}
+ 24.310u {vt_mrd + vrst_shift + 1.47 - 0.65}
+ 26.000u {vt_mrd + vrst_shift + 1.47 - 0.65}
+ 26.010u {vt_mrd + vrst_shift + 1.47 - 0.70}
+ 27.700u {vt_mrd + vrst_shift + 1.47 - 0.70}
+ 27.710u {vt_mrd + vrst_shift + 1.47 - 0.75}
+ 29.400u {vt_mrd + vrst_shift + 1.47 - 0.75}
+ 29.410u {vt_mrd + vrst_shift + 1.47 - 0.80}
+ 31.100u {vt_mrd + vrst_shift + 1.47 - 0.80}
+ 31.110u {vt_mrd + vrst_shift + 1.47 - 0.85}
+ 32.800u {vt_mrd + vrst_shift + 1.47 - 0.85}
+ 32.810u {vt_mrd + vrst_shift + 1.47 - 0.90}
+ 34.500u {vt_mrd + vrst_shift + 1.47 - 0.90}
+ 34.510u {vt_mrd + vrst_shift + 1.47 - 0.95}
+ 36.200u {vt_mrd + vrst_shift + 1.47 - 0.95}
+ 36.210u {vt_mrd + vrst_shift + 1.47 - 1.00}
+ )
.include bench/lib/staircase.spice

.param row=0 feedback=1

.include bench/lib/threshold.spice

.control
set levels = 21
set stop = 37.9u
set table = linearity.txt
.endc
.include bench/lib/staircase_read.spice
.end
