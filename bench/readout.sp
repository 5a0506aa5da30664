Readout: whole column under the sequencer, rows 0 and 15 reset, exposed alike and read
.include spice/pixel_switches.spice
.include spice/level_shifter.spice
.include spice/conveyor.spice
.include spice/amplifier.spice
.include spice/sampler.spice
.include spice/pixel.spice
.include spice/array.spice
.include spice/column.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.include bench/lib/power_up.spice
.include bench/lib/sequencer_cosim.spice

* SEQUENCER COMMANDS
* The first command waits for the column to settle after power-up (ready_us). Row 0 is reset at
* t_first and read 8.4 us later, row 15 exactly 5.4 us after row 0 in both, so both rows integrate
* the same light and the same dark current. Row 15 is then read a second time, 8.4 us after its
* first read, so one read follows a reset command and the other the read's own reset. Each start
* covers one rising clock edge.
.param t_first=9u
.csparam first_command={t_first}
.csparam supply_up={supply_ramp}
Vstart start 0 pwl(0 0
+ {t_first-0.039u} 0 {t_first-0.038u} 1.2 {t_first+0.011u} 1.2 {t_first+0.012u} 0
+ {t_first+5.361u} 0 {t_first+5.362u} 1.2 {t_first+5.411u} 1.2 {t_first+5.412u} 0
+ {t_first+8.361u} 0 {t_first+8.362u} 1.2 {t_first+8.411u} 1.2 {t_first+8.412u} 0
+ {t_first+13.761u} 0 {t_first+13.762u} 1.2 {t_first+13.811u} 1.2 {t_first+13.812u} 0
+ {t_first+22.161u} 0 {t_first+22.162u} 1.2 {t_first+22.211u} 1.2 {t_first+22.212u} 0)
Vrow row_high 0 pwl(0 0 {t_first+5.25u} 0 {t_first+5.251u} 1.2 {t_first+8.25u} 1.2
+ {t_first+8.251u} 0 {t_first+13.65u} 0 {t_first+13.651u} 1.2)
Vop op 0 pwl(0 1.2 {t_first+8.25u} 1.2 {t_first+8.251u} 0)
Vop1 op1 0 0

* EXPOSURE
* Every read gets the same 40 nA for 1 us, 2.35 us after the end of the RST pulse before it. A read
* holds its row until 2.3 us after its own RST, so the light never reaches a reset sample.
.include bench/lib/photodiodes.spice
Iph0 pd0 0 pwl(0 0 {t_first+5.15u} 0 {t_first+5.151u} 40n {t_first+6.15u} 40n {t_first+6.151u} 0)
Iph15 pd15 0 pwl(0 0 {t_first+10.55u} 0 {t_first+10.551u} 40n {t_first+11.55u} 40n {t_first+11.551u} 0
+ {t_first+18.95u} 0 {t_first+18.951u} 40n {t_first+19.95u} 40n {t_first+19.951u} 0)

* COLUMN UNDER TEST
.include bench/lib/column_instance.spice
XLOADR outr 0 cap_cmim w=11.5u l=11.5u
XLOADS outs 0 cap_cmim w=11.5u l=11.5u

.option rshunt=1e12

.include bench/lib/line_hold_alter.spice

.control
set wr_singlescale
set wr_vecnames
save v(xdut.x) v(outr) v(outs) v(vrst)

* READ
let t_end = first_command + 27.55u
let t_vrst = first_command - 0.05u
let t_row0 = first_command + 13.7u
let t_row15 = first_command + 19.1u
let t_second = first_command + 27.5u
tran 2n $&t_end 0 10n
meas tran vrst_v find v(vrst) at=$&t_vrst
meas tran outr_row0 find v(outr) at=$&t_row0
meas tran outs_row0 find v(outs) at=$&t_row0
meas tran outr_row15 find v(outr) at=$&t_row15
meas tran outs_row15 find v(outs) at=$&t_row15
meas tran outr_second find v(outr) at=$&t_second
meas tran outs_second find v(outs) at=$&t_second
let cds0 = outr_row0 - outs_row0
let cds15 = outr_row15 - outs_row15
set cds0 = "$&cds0"
set cds15 = "$&cds15"
let cds_second = outr_second - outs_second
set cds_second = "$&cds_second"

* POWER-UP RECORD
let x = v(xdut.x)
wrdata readout_x.txt x

* The planned CDS result is 40 fC on about 65 fF of gate node, 0.6 V, times 0.83 V/V from the
* gate to the held outputs.
setplot new
let index = vector(2)
let row = vector(2)
let cds = vector(2)
let planned = vector(2)
let row[1] = 15
let cds[0] = $cds0
let cds[1] = $cds15
let planned[0] = 0.5
let planned[1] = 0.5
wrdata readout.txt row cds planned

* FIRST READ AFTER A RESET COMMAND
* Row 15's first read against its second. Full scale is the CDS result for 1 V of gate. This deck
* cannot run the linearity staircase, so it takes the smallest gain from the gate to the held
* outputs that the linearity bench gives over the four corners and both rows (0.644 V/V at
* ss_hot), which never understates the difference in % of full scale.
setplot new
let index = vector(2)
let read = vector(2)
let cds = vector(2)
let planned = vector(2)
let full_scale = vector(2)
let read[0] = 1
let read[1] = 2
let cds[0] = $cds15
let cds[1] = $cds_second
let planned[0] = 0.5
let planned[1] = 0.5
let full_scale[0] = 0.640
let full_scale[1] = 0.640
wrdata first_read.txt read cds planned full_scale

setplot new
let index = vector(1)
let supply = vector(1)
let command = vector(1)
let supply[0] = supply_up
let command[0] = first_command
wrdata readout_power.txt supply command
.endc
.end
