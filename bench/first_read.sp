First read: one row read after a reset command and after a read, with equal exposure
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
* As in the readout deck, the first command waits for the column to settle after power-up.
* A reset command at t_first, then two reads of the same row 6.2 us apart. Both reads therefore
* sample their signal 5.65 us after the end of the RST pulse before them, the first after the
* reset command's and the second after the first read's own. Only rows 0 and 15 can be read.
.param t_first=9u row=15
Vstart start 0 pwl(0 0
+ {t_first-0.039u} 0 {t_first-0.038u} 1.2 {t_first+0.011u} 1.2 {t_first+0.012u} 0
+ {t_first+6.161u} 0 {t_first+6.162u} 1.2 {t_first+6.211u} 1.2 {t_first+6.212u} 0
+ {t_first+12.361u} 0 {t_first+12.362u} 1.2 {t_first+12.411u} 1.2 {t_first+12.412u} 0)
Vrow row_high 0 {row == 15 ? 1.2 : 0}
Vop op 0 pwl(0 1.2 {t_first+6.05u} 1.2 {t_first+6.051u} 0)
.csparam first_command={t_first}

* EXPOSURE
* 40 nA for 1 us, 2.35 us after the end of each RST pulse and 50 ns before the next select.
.include bench/lib/photodiodes.spice
.param photo0={row == 0 ? 40n : 0} photo15={row == 15 ? 40n : 0}
Iph0 pd0 0 pwl(0 0 {t_first+5.2u} 0 {t_first+5.201u} {photo0} {t_first+6.2u} {photo0}
+ {t_first+6.201u} 0 {t_first+11.4u} 0 {t_first+11.401u} {photo0} {t_first+12.4u} {photo0}
+ {t_first+12.401u} 0)
Iph15 pd15 0 pwl(0 0 {t_first+5.2u} 0 {t_first+5.201u} {photo15} {t_first+6.2u} {photo15}
+ {t_first+6.201u} 0 {t_first+11.4u} 0 {t_first+11.401u} {photo15} {t_first+12.4u} {photo15}
+ {t_first+12.401u} 0)

* COLUMN UNDER TEST
.include bench/lib/column_instance.spice
XLOADR outr 0 cap_cmim w=11.5u l=11.5u
XLOADS outs 0 cap_cmim w=11.5u l=11.5u

.option rshunt=1e12

.include bench/lib/line_hold_alter.spice

.control
set wr_singlescale
set wr_vecnames
save v(outr) v(outs)

* READ TWICE
let t_end = first_command + 17.75u
let t_first_read = first_command + 11.5u
let t_second_read = first_command + 17.7u
tran 2n $&t_end 0 10n
meas tran outr_first find v(outr) at=$&t_first_read
meas tran outs_first find v(outs) at=$&t_first_read
meas tran outr_second find v(outr) at=$&t_second_read
meas tran outs_second find v(outs) at=$&t_second_read
let cds_first = outr_first - outs_first
let cds_second = outr_second - outs_second
set cds_first = "$&cds_first"
set cds_second = "$&cds_second"

* Full scale is the CDS result for 1 V of gate. This deck cannot run the linearity staircase, so it
* takes the smallest gain from the gate to the held outputs that the linearity bench gives over the
* four corners and both rows (0.644 V/V at ss_hot), which never understates the difference in % of
* full scale. The planned result is as in the readout deck.
setplot new
let index = vector(2)
let read = vector(2)
let cds = vector(2)
let planned = vector(2)
let full_scale = vector(2)
let read[0] = 1
let read[1] = 2
let cds[0] = $cds_first
let cds[1] = $cds_second
let planned[0] = 0.5
let planned[1] = 0.5
let full_scale[0] = 0.644
let full_scale[1] = 0.644
wrdata first_read.txt read cds planned full_scale
.endc
.end
