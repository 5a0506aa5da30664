Bright pixel: OUTS of a saturated row 15 under continuous light against the lowest valid OUTS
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
.include bench/lib/photodiodes.spice
.include bench/lib/column_instance.spice

* LIGHT AND FLAG LEVEL
* L0 is the photocurrent that moves about 60 fF of gate node by the window's 1 V in one frame of 16
* back-to-back reads. A read takes 104 clocks of 20 MHz from SEL to the next read's SEL, 5.2 us, so a
* frame is 83.2 us and L0 = 60 fF x 1 V / 83.2 us = 0.72 nA. light is in units of L0.
* OUTS below v_flag marks a saturated signal sample, which the next stage reads as full scale. It sits
* midway between the highest OUTS of a saturated pixel (0.130 V at ss_hot) and the lowest OUTS of a
* valid one (0.232 V at ss_hot_bcs, one of the crossings) over the four corners and that crossing,
* which leaves 51 mV on each side. A change of the conveyor's X sink excess or of the load moves both
* levels, and v_flag is chosen again from this bench's levels at every corner.
.param l0={60f*1/(16*5.2u)}
.param light=20
.param v_flag=0.181

* COMMANDS
* From the start: a reset command on row 15, an idle gap, a read of row 0 and, back to back, a read of
* row 15. The reset command has the read's timing up to the end of RST (SEL, FB_EN at 0.1 us, RST
* from 2.3 to 2.8 us) and deselects at 2.85 us. Each read has the sequencer's timing from SEL: FB_EN at
* 0.1 us, the signal sample at 2.2 us (bottom plate, top gate one clock later, bottom plate back on
* VCM), RST from 2.3 to 2.8 us, SHR tracking from 2.8 us, the reset sample at 5.0 us and the deselect
* at 5.1 us. The next command's SEL follows two clocks after a deselect. The gap makes row 15's
* exposure, 11.55 us from the end of its reset to its signal sample, long enough that its photodiode
* reaches the diode's forward clamp at 20 L0. Below about 13 L0 (tt) its gate is not yet 0.3 V under
* threshold at the signal sample, and the deck stops with an error.
.param first=0.5u gap=4u
.param t_valid={first + 2.95u + gap}
.param t_bright={t_valid + 5.2u}

* Values that the control section reads back from the transient.
Vlight_value light_value 0 {light}
Vflag_value flag_value 0 {v_flag}
Vvalid_value valid_value 0 {t_valid}
Vbright_value bright_value 0 {t_bright}
Vl0_value l0_value 0 {l0}

* ROW 15: RESET COMMAND, THEN READ
* RST is held from the start, so that the photodiode does not float in the operating point, and it
* ends with the reset command's RST.
Vsel15 sel15_src 0 pwl(0 0 {first} 0 {first + 2n} {vddl} {first + 2.85u} {vddl} {first + 2.852u} 0
+ {t_bright} 0 {t_bright + 2n} {vddl} {t_bright + 5.1u} {vddl} {t_bright + 5.102u} 0)
Rsel15 sel15_src sel15 1k
Vrst15 rst15_src 0 pwl(0 {vddl} {first + 2.8u} {vddl} {first + 2.802u} 0
+ {t_bright + 2.3u} 0 {t_bright + 2.302u} {vddl} {t_bright + 2.8u} {vddl} {t_bright + 2.802u} 0)
Rrst15 rst15_src rst15 1k

* ROW 0: READ AT THE BOTTOM OF THE WINDOW
* A bench source through 1 kohm holds the gate at V_T + 0.47 V up to the RST pulse, the full-scale
* exposure, and then at the top of the window for the reset sample.
Vsel0 sel0_src 0 pwl(0 0 {t_valid} 0 {t_valid + 2n} {vddl} {t_valid + 5.1u} {vddl} {t_valid + 5.102u} 0)
Rsel0 sel0_src sel0 1k
Vrst0 rst0_src 0 pwl(0 0
+ {t_valid + 2.3u} 0 {t_valid + 2.302u} {vddl} {t_valid + 2.8u} {vddl} {t_valid + 2.802u} 0)
Rrst0 rst0_src rst0 1k
Vpd0 pd0_src 0 pwl(0 {vt_mrd + 0.47} {t_valid + 2.3u} {vt_mrd + 0.47} {t_valid + 2.302u} {vt_mrd + 1.47})
Rpd0 pd0_src pd0 1k

* MODE AND SAMPLER
Vfb fb_src 0 pwl(0 0 {first + 0.1u} 0 {first + 0.102u} {vddl} {first + 2.85u} {vddl} {first + 2.852u} 0
+ {t_valid + 0.1u} 0 {t_valid + 0.102u} {vddl} {t_valid + 5.1u} {vddl} {t_valid + 5.102u} 0
+ {t_bright + 0.1u} 0 {t_bright + 0.102u} {vddl} {t_bright + 5.1u} {vddl} {t_bright + 5.102u} 0)
Rfb fb_src fb 1k
Vshst shst_src 0 pwl(0 0
+ {t_valid + 0.1u} 0 {t_valid + 0.102u} {vddl} {t_valid + 2.25u} {vddl} {t_valid + 2.252u} 0
+ {t_bright + 0.1u} 0 {t_bright + 0.102u} {vddl} {t_bright + 2.25u} {vddl} {t_bright + 2.252u} 0)
Rshst shst_src shst 1k
Vshsb shsb_src 0 pwl(0 {vddl}
+ {t_valid + 2.2u} {vddl} {t_valid + 2.202u} 0 {t_valid + 2.3u} 0 {t_valid + 2.302u} {vddl}
+ {t_bright + 2.2u} {vddl} {t_bright + 2.202u} 0 {t_bright + 2.3u} 0 {t_bright + 2.302u} {vddl})
Rshsb shsb_src shsb 1k
Vshrt shrt_src 0 pwl(0 0
+ {t_valid + 2.8u} 0 {t_valid + 2.802u} {vddl} {t_valid + 5.05u} {vddl} {t_valid + 5.052u} 0
+ {t_bright + 2.8u} 0 {t_bright + 2.802u} {vddl} {t_bright + 5.05u} {vddl} {t_bright + 5.052u} 0)
Rshrt shrt_src shrt 1k
Vshrb shrb_src 0 pwl(0 {vddl}
+ {t_valid + 5.0u} {vddl} {t_valid + 5.002u} 0 {t_valid + 5.1u} 0 {t_valid + 5.102u} {vddl}
+ {t_bright + 5.0u} {vddl} {t_bright + 5.002u} 0 {t_bright + 5.1u} 0 {t_bright + 5.102u} {vddl})
Rshrb shrb_src shrb 1k

* OTHER ROWS IDLE
* Their photodiodes are held in reset, so that no node floats in the operating point.
Vlogic_low logic_low 0 0
Vlogic_high logic_high 0 {vddl}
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
Rrst1 logic_high rst1 1k
Rrst2 logic_high rst2 1k
Rrst3 logic_high rst3 1k
Rrst4 logic_high rst4 1k
Rrst5 logic_high rst5 1k
Rrst6 logic_high rst6 1k
Rrst7 logic_high rst7 1k
Rrst8 logic_high rst8 1k
Rrst9 logic_high rst9 1k
Rrst10 logic_high rst10 1k
Rrst11 logic_high rst11 1k
Rrst12 logic_high rst12 1k
Rrst13 logic_high rst13 1k
Rrst14 logic_high rst14 1k

* CONTINUOUS LIGHT ON ROW 15
Iph pd15 0 {light*l0}

.include bench/lib/threshold.spice

.include bench/lib/settled_steps.spice

.control
set noaskquit

* PHOTODIODE IN FORWARD BIAS
* A saturated photodiode falls through 0 V into the kit diode's forward clamp. At 85 C the kit's
* area diode (darea) leaves its forward branch at a reverse bias of 3 nkT/q (93 mV) straight for its
* breakdown branch, so its current jumps by about 0.2 nA there and its diffusion charge, the transit
* time times that current, by about 0.1 fC. Only a time step in which the photocurrent carries that
* charge (8 ns at 20 L0) crosses the jump, and the transient stops with a time step too small. The
* model is made for reverse bias, where its diffusion capacitance stays under 0.1 fF against the
* node's 60 fF, so the bench sets its transit time to zero, which leaves reverse-bias results as they
* were. A read of a saturated row 15 at tt moved by under 1 mV.
altermod darea tt=0
save v(pd15) v(xdut.z) v(outr) v(outs) v(light_value) v(flag_value) v(valid_value) v(bright_value) v(l0_value)
tran 2n 18u 0 100n

* BENCH VALUES
let light = v(light_value)[0]
let v_flag = v(flag_value)[0]
let t_valid = v(valid_value)[0]
let t_bright = v(bright_value)[0]
let l0_na = 1e9*v(l0_value)[0]
let last = time[length(time) - 1]
if last < t_bright + 5.25u
  echo "error: the transient ends before row 15's read is held"
  quit 1
end

* HELD SAMPLES, Z AND PHOTODIODE
* Each pair is taken 0.1 us after its deselect, where both top plates hold and the next read's SHS
* has not started tracking. Z is taken 10 ns before each signal sample, so that the held level's
* offset from Z shows. A failed meas keeps the value set before it, so the sentinel stands for
* a failure.
let failed = 0
let t_held = t_valid + 5.2u
let valid_outs_v = -99
meas tran valid_outs_v find v(outs) at=$&t_held
if valid_outs_v < -90
  let failed = failed + 1
end
let valid_outr_v = -99
meas tran valid_outr_v find v(outr) at=$&t_held
if valid_outr_v < -90
  let failed = failed + 1
end
let t_held = t_bright + 5.2u
let bright_outs_v = -99
meas tran bright_outs_v find v(outs) at=$&t_held
if bright_outs_v < -90
  let failed = failed + 1
end
let bright_outr_v = -99
meas tran bright_outr_v find v(outr) at=$&t_held
if bright_outr_v < -90
  let failed = failed + 1
end
let t_signal = t_valid + 2.19u
let valid_z_v = -99
meas tran valid_z_v find v(xdut.z) at=$&t_signal
if valid_z_v < -90
  let failed = failed + 1
end
let t_signal = t_bright + 2.19u
let bright_z_v = -99
meas tran bright_z_v find v(xdut.z) at=$&t_signal
if bright_z_v < -90
  let failed = failed + 1
end
let t_signal = t_bright + 2.2u
let bright_pd_signal_v = -99
meas tran bright_pd_signal_v find v(pd15) at=$&t_signal
if bright_pd_signal_v < -90
  let failed = failed + 1
end
let t_reset = t_bright + 5.0u
let bright_pd_reset_v = -99
meas tran bright_pd_reset_v find v(pd15) at=$&t_reset
if bright_pd_reset_v < -90
  let failed = failed + 1
end
echo "meas_failed = $&failed"
if failed > 0
  echo "error: $&failed measures found nothing"
  quit 1
end

* SATURATION
* The threshold sweep leaves V_T at 0 when it fails. The bright figures stand for a saturated signal
* sample only if row 15's gate is below threshold there.
let vt_mrd = $vt
if vt_mrd < 0.3
  echo "error: no threshold from the replica sweep"
  quit 1
end
let bright_pd_below_vt_v = vt_mrd - bright_pd_signal_v
if bright_pd_below_vt_v < 0.3
  echo "error: row 15's gate is $&bright_pd_below_vt_v V below threshold at its signal sample, not saturated"
  quit 1
end

* FIGURES
let bright_cds_mv = 1000*(bright_outr_v - bright_outs_v)
let valid_cds_mv = 1000*(valid_outr_v - valid_outs_v)
let flagged_margin_mv = 1000*(v_flag - bright_outs_v)
let valid_margin_mv = 1000*(valid_outs_v - v_flag)
echo "light_l0 = $&light"
echo "l0_na = $&l0_na"
echo "v_flag_v = $&v_flag"
echo "bright_pd_signal_v = $&bright_pd_signal_v"
echo "bright_pd_reset_v = $&bright_pd_reset_v"
echo "bright_z_v = $&bright_z_v"
echo "bright_outs_v = $&bright_outs_v"
echo "bright_outr_v = $&bright_outr_v"
echo "bright_cds_mv = $&bright_cds_mv"
echo "valid_z_v = $&valid_z_v"
echo "valid_outs_v = $&valid_outs_v"
echo "valid_outr_v = $&valid_outr_v"
echo "valid_cds_mv = $&valid_cds_mv"
echo "flagged_margin_mv = $&flagged_margin_mv"
echo "valid_margin_mv = $&valid_margin_mv"

* WAVEFORMS
* Row 15's photodiode and both outputs, for a look at the levels when v_flag is chosen again.
set wr_singlescale
set wr_vecnames
wrdata bright.txt v(pd15) v(outr) v(outs)
.endc
.end
