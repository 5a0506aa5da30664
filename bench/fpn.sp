Gain FPN: DC gain at Z of each of the 16 pixels in one mismatch sample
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
alter @vsel0[dc] = 0

* ONE SWEEP A ROW
alter @vsel0[dc] = $vl
dc vpd $vlo $vhi 0.1
let z0 = v(xdut.z)
set plot0 = $curplot
alter @vsel0[dc] = 0

alter @vsel1[dc] = $vl
dc vpd $vlo $vhi 0.1
let z1 = v(xdut.z)
set plot1 = $curplot
alter @vsel1[dc] = 0

alter @vsel2[dc] = $vl
dc vpd $vlo $vhi 0.1
let z2 = v(xdut.z)
set plot2 = $curplot
alter @vsel2[dc] = 0

alter @vsel3[dc] = $vl
dc vpd $vlo $vhi 0.1
let z3 = v(xdut.z)
set plot3 = $curplot
alter @vsel3[dc] = 0

alter @vsel4[dc] = $vl
dc vpd $vlo $vhi 0.1
let z4 = v(xdut.z)
set plot4 = $curplot
alter @vsel4[dc] = 0

alter @vsel5[dc] = $vl
dc vpd $vlo $vhi 0.1
let z5 = v(xdut.z)
set plot5 = $curplot
alter @vsel5[dc] = 0

alter @vsel6[dc] = $vl
dc vpd $vlo $vhi 0.1
let z6 = v(xdut.z)
set plot6 = $curplot
alter @vsel6[dc] = 0

alter @vsel7[dc] = $vl
dc vpd $vlo $vhi 0.1
let z7 = v(xdut.z)
set plot7 = $curplot
alter @vsel7[dc] = 0

alter @vsel8[dc] = $vl
dc vpd $vlo $vhi 0.1
let z8 = v(xdut.z)
set plot8 = $curplot
alter @vsel8[dc] = 0

alter @vsel9[dc] = $vl
dc vpd $vlo $vhi 0.1
let z9 = v(xdut.z)
set plot9 = $curplot
alter @vsel9[dc] = 0

alter @vsel10[dc] = $vl
dc vpd $vlo $vhi 0.1
let z10 = v(xdut.z)
set plot10 = $curplot
alter @vsel10[dc] = 0

alter @vsel11[dc] = $vl
dc vpd $vlo $vhi 0.1
let z11 = v(xdut.z)
set plot11 = $curplot
alter @vsel11[dc] = 0

alter @vsel12[dc] = $vl
dc vpd $vlo $vhi 0.1
let z12 = v(xdut.z)
set plot12 = $curplot
alter @vsel12[dc] = 0

alter @vsel13[dc] = $vl
dc vpd $vlo $vhi 0.1
let z13 = v(xdut.z)
set plot13 = $curplot
alter @vsel13[dc] = 0

alter @vsel14[dc] = $vl
dc vpd $vlo $vhi 0.1
let z14 = v(xdut.z)
set plot14 = $curplot
alter @vsel14[dc] = 0

alter @vsel15[dc] = $vl
dc vpd $vlo $vhi 0.1
let z15 = v(xdut.z)
set plot15 = $curplot
alter @vsel15[dc] = 0

setplot new
let vpd = {$plot0}.v(pd_src)
let z0 = {$plot0}.z0
let z1 = {$plot1}.z1
let z2 = {$plot2}.z2
let z3 = {$plot3}.z3
let z4 = {$plot4}.z4
let z5 = {$plot5}.z5
let z6 = {$plot6}.z6
let z7 = {$plot7}.z7
let z8 = {$plot8}.z8
let z9 = {$plot9}.z9
let z10 = {$plot10}.z10
let z11 = {$plot11}.z11
let z12 = {$plot12}.z12
let z13 = {$plot13}.z13
let z14 = {$plot14}.z14
let z15 = {$plot15}.z15
wrdata fpn.txt vpd z0 z1 z2 z3 z4 z5 z6 z7 z8 z9 z10 z11 z12 z13 z14 z15
.endc
.end
