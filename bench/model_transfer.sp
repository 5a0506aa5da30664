Model transfer: CDS result of one row at six gate levels, sampled by the real switch sequence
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
* The linearity deck's staircase in 0.2 V steps, which the model bench compares point by point.
Vpd pd_src 0 pwl(
+ 0 {vt_mrd + 1.47}
+ 3.900u {vt_mrd + 1.47 - 0.0}
+ 3.910u {vt_mrd + 1.47 - 0.2}
+ 5.600u {vt_mrd + 1.47 - 0.2}
+ 5.610u {vt_mrd + 1.47 - 0.4}
+ 7.300u {vt_mrd + 1.47 - 0.4}
+ 7.310u {vt_mrd + 1.47 - 0.6}
+ 9.000u {vt_mrd + 1.47 - 0.6}
+ 9.010u {vt_mrd + 1.47 - 0.8}
+ 10.700u {vt_mrd + 1.47 - 0.8}
+ 10.710u {vt_mrd + 1.47 - 1.0}
+ )
.include bench/lib/staircase.spice


.include bench/lib/threshold.spice

.control
set levels = 6
set stop = 12.4u
set table = transfer.txt
.endc
.include bench/lib/staircase_read.spice
.end
