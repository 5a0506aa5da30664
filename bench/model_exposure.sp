Model exposure: CDS results of row 15 after a dark exposure, two lit ones and one under steady light, photodiode floating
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

* READ CYCLES
* Row 15 is read every 6.6 us with the sequencer's timing from SEL: FB_EN at 0.1 us, the signal
* sample at 2.2 us, RST from 2.3 to 2.8 us, the reset sample at 5.0 us and the deselect at 5.1 us.
* Each cycle's reset starts an exposure, which the next cycle reads. Row 15 is also reset for the
* first 0.3 us, so that its photodiode does not float in the operating point.
.param period=6.6u first=0.5u
Vsel sel_src 0 pulse(0 {vddl} {first} 2n 2n 5.098u {period})
Rsel15 sel_src sel15 1k
Vfb fb_src 0 pulse(0 {vddl} {first+0.1u} 2n 2n 4.998u {period})
Rfb fb_src fb 1k
Vrst rst_pulse 0 pulse(0 {vddl} {first+2.3u} 2n 2n 0.498u {period})
Vrst_start rst_src rst_pulse pwl(0 {vddl} 0.3u {vddl} 0.302u 0)
Rrst15 rst_src rst15 1k
Vshst shst_src 0 pulse(0 {vddl} {first+0.1u} 2n 2n 2.148u {period})
Rshst shst_src shst 1k
Vshsb shsb_src 0 pulse({vddl} 0 {first+2.2u} 2n 2n 0.098u {period})
Rshsb shsb_src shsb 1k
Vshrt shrt_src 0 pulse(0 {vddl} {first+2.8u} 2n 2n 2.248u {period})
Rshrt shrt_src shrt 1k
Vshrb shrb_src 0 pulse({vddl} 0 {first+5.0u} 2n 2n 0.098u {period})
Rshrb shrb_src shrb 1k

* OTHER ROWS IDLE
* Their photodiodes are held in reset, so that no node floats in the operating point.
Vlogic_low logic_low 0 0
Vlogic_high logic_high 0 {vddl}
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
Rsel14 logic_low sel14 1k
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
Rrst14 logic_high rst14 1k

* LIGHT
* With the row deselected, 1 us of photocurrent after the resets of the second and third cycles,
* about 0.45 V and 0.9 V on the photodiode. The first exposure is dark. Once the third cycle's pair
* is held, the light stays on, so the fifth cycle reads an exposure lit from its reset to its reset
* sample, as a scene lights a pixel.
.param steady=6.2n
Iph pd15 0 pwl(0 0
+ 12.400u 0 12.402u 28n 13.400u 28n 13.402u 0
+ 19.000u 0 19.002u 56n 20.000u 56n 20.002u 0
+ 25.700u 0 25.702u {steady}
+ )

.include bench/lib/threshold.spice

.include bench/lib/settled_steps.spice

.control
set wr_singlescale
set wr_vecnames
save v(pd15) v(outr) v(outs)
tran 2n 38.8u 0 100n

* EXPOSURES
* Each exposure's drop is what the photodiode loses while its drain stays put: from the end of the
* reset to the deselect, from the deselect to the next select, and from the next select, once the
* drain is held again, to the signal sample. The kit diode's leakage is in all three. The select
* kicks fall between them. The CDS result is taken once the next cycle's pair is held.
let drop = vector(5)
let cds = vector(5)
let cycle = 0
while cycle < 5
  let start = 0.5u + cycle*6.6u
  let reset_end = start + 2.9u
  let before_deselect = start + 5.05u
  let after_deselect = start + 5.25u
  let before_select = start + 6.55u
  let drain_held = start + 6.6u + 1.0u
  let signal_sample = start + 6.6u + 2.2u
  let held = start + 6.6u + 5.2u
  meas tran pd_reset_end find v(pd15) at=$&reset_end
  meas tran pd_before_deselect find v(pd15) at=$&before_deselect
  meas tran pd_after_deselect find v(pd15) at=$&after_deselect
  meas tran pd_before_select find v(pd15) at=$&before_select
  meas tran pd_drain_held find v(pd15) at=$&drain_held
  meas tran pd_signal_sample find v(pd15) at=$&signal_sample
  meas tran outr_held find v(outr) at=$&held
  meas tran outs_held find v(outs) at=$&held
  let drop[cycle] = pd_reset_end - pd_before_deselect + pd_after_deselect - pd_before_select
  let drop[cycle] = drop[cycle] + pd_drain_held - pd_signal_sample
  let cds[cycle] = outr_held - outs_held
  let cycle = cycle + 1
end

* STEADY LIGHT
* The last exposure is lit from its reset to its read, so its photodiode also falls between the
* read's reset and its reset sample. The drops above were taken over span, so a drop over span is
* the discharge rate.
let reset_end = 0.5u + 5*6.6u + 2.9u
let reset_sample = 0.5u + 5*6.6u + 5.0u
meas tran pd_reset_end find v(pd15) at=$&reset_end
meas tran pd_reset_sample find v(pd15) at=$&reset_sample
let reset_drop = pd_reset_end - pd_reset_sample
let span = 2.15u + 1.3u + 1.2u
echo "steady_reset_drop_v = $&reset_drop"
echo "steady_span_s = $&span"
set transient = $curplot

setplot new
let index = vector(3)
let drop = {$transient}.drop[0,2]
let cds = {$transient}.cds[0,2]
wrdata exposure.txt drop cds

* DARK AND STEADY
setplot new
let index = vector(2)
let drop = vector(2)
let cds = vector(2)
let drop[0] = {$transient}.drop[0]
let drop[1] = {$transient}.drop[4]
let cds[0] = {$transient}.cds[0]
let cds[1] = {$transient}.cds[4]
wrdata steady.txt drop cds
.endc
.end
