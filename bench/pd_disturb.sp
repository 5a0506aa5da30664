PD disturbance: the change of a floating photodiode across one sample command, against an unselected twin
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
.include bench/lib/column_instance.spice

* PHOTODIODES
* Rows 14 and 15 get a cap_cmim of the kit diode's 20 fF in place of the diode. The kit diode leaks
* about 0.2 nA at 27 C and 0.6 nA at 85 C, orders above a photodiode's dark current, and the 0.1 V
* select kick changes that leakage for the 2.3 us of a sample: 0.65 mV at tt and 1.8 mV at ss_hot
* with the kit diode, 0.01 mV with the cap. This bench holds the column's own share. The rows held in
* reset need no photodiode.
XPD14 pd14 0 cap_cmim w=3.65u l=3.65u
XPD15 pd15 0 cap_cmim w=3.65u l=3.65u

* SAMPLE COMMANDS
* Row 15 is sampled twice with the sequencer's timing from SEL: FB_EN at 0.1 us, SHS tracking, the
* bottom plate open from 2.2 to 2.3 us and the deselect at 2.3 us, with no reset. The first sample
* finds PD at the top of the window, the second near its bottom.
.param first=0.5u second=5.0u
Vsel sel_src 0 pwl(0 {vddl} 0.35u {vddl} 0.352u 0
+ {first} 0 {first+2n} {vddl} {first+2.3u} {vddl} {first+2.302u} 0
+ {second} 0 {second+2n} {vddl} {second+2.3u} {vddl} {second+2.302u} 0)
Rsel15 sel_src sel15 1k
Vfb fb_src 0 pwl(0 {vddl} 0.35u {vddl} 0.352u 0
+ {first+0.1u} 0 {first+0.102u} {vddl} {first+2.3u} {vddl} {first+2.302u} 0
+ {second+0.1u} 0 {second+0.102u} {vddl} {second+2.3u} {vddl} {second+2.302u} 0)
Rfb fb_src fb 1k
Vshst shst_src 0 pwl(0 0 {first+0.1u} 0 {first+0.102u} {vddl} {first+2.25u} {vddl} {first+2.252u} 0
+ {second+0.1u} 0 {second+0.102u} {vddl} {second+2.25u} {vddl} {second+2.252u} 0)
Rshst shst_src shst 1k
Vshsb shsb_src 0 pwl(0 {vddl} {first+2.2u} {vddl} {first+2.202u} 0 {first+2.3u} 0 {first+2.302u} {vddl}
+ {second+2.2u} {vddl} {second+2.202u} 0 {second+2.3u} 0 {second+2.302u} {vddl})
Rshsb shsb_src shsb 1k

* RESET SAMPLE HOLDING
Vlogic_low logic_low 0 0
Vlogic_high logic_high 0 {vddl}
Rshrt logic_low shrt 1k
Rshrb logic_high shrb 1k

* ROWS 14 AND 15
* Both are reset for the first 0.3 us with their drains held, as a read or a reset command resets
* a row, and deselected together at 0.35 us. They then float with the same light, so that row 14
* carries the reset switch's leakage and the light that row 15 sees without its select. The
* difference of the two rows is the figure.
Vrst_start rst_src 0 pwl(0 {vddl} 0.3u {vddl} 0.302u 0)
Rrst14 rst_src rst14 1k
Rrst15 rst_src rst15 1k
Vsel_start sel_start 0 pwl(0 {vddl} 0.35u {vddl} 0.352u 0)
Rsel14 sel_start sel14 1k

* OTHER ROWS IDLE
* Their photodiodes are held in reset, so that no node floats in the operating point.
Rsel0 logic_low sel0 1k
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
Rrst0 logic_high rst0 1k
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

* LIGHT
* A pulse between the two samples takes both photodiodes about 0.8 V down. It ends 0.4 us before the
* second select, so no photocurrent flows across the second sample.
Iph14 pd14 0 pwl(0 0 3.2u 0 3.202u 40n 4.4u 40n 4.402u 0)
Iph15 pd15 0 pwl(0 0 3.2u 0 3.202u 40n 4.4u 40n 4.402u 0)

.include bench/lib/threshold.spice

.include bench/lib/settled_steps.spice

.control
set noaskquit
save v(pd14) v(pd15)
tran 2n 8.0u 0 100n

* CHANGE ACROSS EACH SAMPLE
* From 50 ns before SEL to 0.6 us after the deselect, once the drain has emptied, less the
* unselected twin's change over the same span.
let change = vector(2)
let level = vector(2)
let failed = 0
let index = 0
foreach start 0.5u 5.0u
  let before = $start - 50n
  let after = $start + 2.9u
  let pd15_before = -99
  let pd15_after = -99
  let pd14_before = -99
  let pd14_after = -99
  meas tran pd15_before find v(pd15) at=$&before
  meas tran pd15_after find v(pd15) at=$&after
  meas tran pd14_before find v(pd14) at=$&before
  meas tran pd14_after find v(pd14) at=$&after
  if pd15_before < -90 | pd15_after < -90 | pd14_before < -90 | pd14_after < -90
    let failed = failed + 1
  end
  let change[index] = (pd15_after - pd15_before) - (pd14_after - pd14_before)
  let level[index] = pd15_before - $vt
  let index = index + 1
end
if failed > 0
  echo "error: $&failed samples had a measure that found nothing"
  quit 1
end

* The twin must start each sample at row 15's level, or its leakage is no reference.
if abs(level[0] - 1.47) > 0.2
  echo "error: row 15 is $&level[0] V above V_T before the first sample, not near the window top"
  quit 1
end
if level[1] > 0.9
  echo "error: row 15 is $&level[1] V above V_T before the second sample, the light pulse did not reach the window's lower half"
  quit 1
end

let top_mv = 1000*change[0]
let bottom_mv = 1000*change[1]
let level_top_v = level[0]
let level_bottom_v = level[1]
let worst_pct = 100*vecmax(abs(change))
echo "pd_level_top_v = $&level_top_v"
echo "pd_level_bottom_v = $&level_bottom_v"
echo "pd_change_top_mv = $&top_mv"
echo "pd_change_bottom_mv = $&bottom_mv"
echo "pd_change_pct = $&worst_pct"
.endc
.end
