Supply: column current with row 15 at the top of the window, loop closed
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
.include bench/lib/pd_static.spice
.include bench/lib/column_instance.spice

.param row=15 gate=1

.include bench/lib/threshold.spice

.control
set wr_singlescale
set wr_vecnames

* CURRENTS FROM A TRANSIENT
* An operating point can leave a level shifter in either state, so the currents are averaged
* over the last microsecond of a 3 us transient instead.
tran 5n 3u
wrdata supply.txt i(vdda) i(vddl) i(vvref) i(vvrst) i(vvcm)
.endc
.end
