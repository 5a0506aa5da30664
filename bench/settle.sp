Settle: full-scale step from row 0 at the bottom of the window to row 15 at the top and back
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

* ROW SELECT
* Row 0 is deselected at 1 us and row 15 selected 50 ns later, then back at 11 us. Edges are 2 ns
* through 1 kohm, as from a logic gate.
Vsel0 sel0_src 0 pwl(0 {vddl} 1u {vddl} 1.002u 0 11.05u 0 11.052u {vddl})
Rsel0 sel0_src sel0 1k
Vsel15 sel15_src 0 pwl(0 0 1.05u 0 1.052u {vddl} 11u {vddl} 11.002u 0)
Rsel15 sel15_src sel15 1k
Rsel1 logic_low sel1 1k
Rsel2 logic_low sel2 1k
Rsel3 logic_low sel3 1k
Rsel4 logic_low sel4 1k
Rsel5 logic_low sel5 1k
Rsel6 logic_low sel6 1k
Rsel7 logic_low sel7 1k
Rsel8 logic_low sel8 1k
Rsel9 logic_low sel9 1k
Rsel10 logic_low sel10 1k
Rsel11 logic_low sel11 1k
Rsel12 logic_low sel12 1k
Rsel13 logic_low sel13 1k
Rsel14 logic_low sel14 1k

* MODE
* Feedback enable drops with each deselect and returns 0.1 us after the next select.
Vfb fb_src 0 pwl(0 {vddl} 1u {vddl} 1.002u 0 1.15u 0 1.152u {vddl} 11u {vddl} 11.002u 0 11.15u 0 11.152u {vddl})
Rfb fb_src fb 1k

* SAMPLER
* The signal sample tracks for the whole record, the reset sample holds.
Vshigh shigh_src 0 {vddl}
Rshst shigh_src shst 1k
Rshsb shigh_src shsb 1k
Rshrb shigh_src shrb 1k
Rshrt logic_low shrt 1k

* PIXEL GATES
* low moves row 0 below the window. At -1.2 its gate sits near 0 V, as a saturated pixel's does.
Vpdlow pdlow 0 {vt_mrd + 0.47 + low}
Vpdhigh pdhigh 0 {vt_mrd + 1.47}
Vpdmid pdmid 0 {vt_mrd + 0.97}

* COLUMN UNDER TEST
XDUT vdda vddl 0 vref vrst vcm irefc irefa
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11 rst12 rst13 rst14 rst15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ fb shrb shrt shsb shst
+ pdlow pdmid pdmid pdmid pdmid pdmid pdmid pdmid pdmid pdmid pdmid pdmid pdmid pdmid pdmid pdhigh
+ outr outs column

.param low=0

.include bench/lib/threshold.spice

.control
set wr_singlescale
set wr_vecnames

* STEPS
* The band crossing is interpolated between time points, so the step is held to 20 ns. At 50 ns
* the settling time at tt came out 33 ns shorter.
save v(vddl) v(sel0) v(sel15) v(outs)
tran 2n 21u 0 20n
let half = v(vddl)[0]/2
meas tran edge_up when v(sel15)=$&half rise=1
meas tran edge_down when v(sel0)=$&half rise=1
wrdata settle.txt v(outs)

setplot new
let index = vector(2)
let edge = vector(2)
let end = vector(2)
let edge[0] = tran1.edge_up
let edge[1] = tran1.edge_down
let end[0] = 11u
let end[1] = 21u
wrdata settle_edges.txt edge end
.endc
.end
