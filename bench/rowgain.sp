Row gain: DC gain at Z of rows 0 and 15 with both lines scaled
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

.param row=0

* LINE PROBE
Vlineprobe line_probe 0 {line_scale*line_hold}


.include bench/lib/threshold.spice

.control
set wr_singlescale
set wr_vecnames

* WINDOW
op
let vl = v(vddl)
set vl = "$&vl"
let vlo = $vt + 0.47
let vhi = $vt + 1.47
set vlo = "$&vlo"
set vhi = "$&vhi"

* ROW 0
alter @vsel0[dc] = $vl
alter @vsel15[dc] = 0
dc vpd $vlo $vhi 0.05
let z0 = v(xdut.z)
set plot0 = $curplot

* ROW 15
alter @vsel0[dc] = 0
alter @vsel15[dc] = $vl
dc vpd $vlo $vhi 0.05
let z15 = v(xdut.z)
set plot15 = $curplot

let line = 4*v(line_probe)[0]*(1 + 0.00353*($temp - 27))
set line = "$&line"

setplot new
let vpd = {$plot0}.v(pd_src)
let z0 = {$plot0}.z0
let z15 = {$plot15}.z15
wrdata rowgain.txt vpd z0 z15

* LINE USED
echo "line_kohm = $line"
.endc
.end
