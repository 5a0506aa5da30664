Non-destructive read: three exposures of row 15 under steady light, each sampled at its start and end and then read with delta reset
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

* PHOTODIODES
* Row 15 and its twin, row 14, get a cap_cmim of the kit diode's 20 fF in place of the diode, whose
* leakage changes with the select kick's bias and would move row 15 against its twin (see the
* pd_disturb bench). The rows held in reset need no photodiode.
XPD14 pd14 0 cap_cmim w=3.65u l=3.65u
XPD15 pd15 0 cap_cmim w=3.65u l=3.65u

* COLUMN UNDER TEST
* VRST reaches the column through the reset-level steps below.
XDUT vdda vddl 0 vref vrst_stepped vcm irefc irefa
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11 rst12 rst13 rst14 rst15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ fb shrb shrt shsb shst
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ outr outs column

* TRANSFER CURVE
* Each source's dc value is the tracking state of row 15 (selected, loop closed, SHS tracking, no
* reset), which the sweep after the transient uses. In the transient each follows its pwl. The
* forcing resistor is raised from 1 Pohm to 1 ohm for the sweep only.
Vforce pd_force 0 dc 1.5
Rforce pd_force pd15 1e15

* COMMANDS
* Three cycles of a reset command, a sample command, a wait, a sample command and a read, each
* command 0.1 us after the previous one ends, with the sequencer's timing from SEL:
*   reset command  SEL 0 to 2.85 us, RST 2.3 to 2.8 us
*   sample         SEL 0 to 2.3 us, SHS tracking from 0.1 us, bottom plate open 2.2 to 2.3 us
*   read           SEL 0 to 5.1 us, signal sample at 2.2 us, RST 2.3 to 2.8 us, reset sample at 5.0 us
* FB_EN follows SEL 0.1 us late. The cycles differ only in their reset levels, so that what a
* result takes from the reset level is not mistaken for what it takes from the levels it samples.
.param reset1=0.5u wait=1.2u
.param first1={reset1+2.95u} second1={first1+2.4u+wait} read1={second1+2.4u}
.param reset2={read1+5.2u} first2={reset2+2.95u} second2={first2+2.4u+wait} read2={second2+2.4u}
.param reset3={read2+5.2u} first3={reset3+2.95u} second3={first3+2.4u+wait} read3={second3+2.4u}

Vsel sel_src 0 dc {vddl} pwl(0 0
+ {reset1} 0 {reset1+2n} {vddl} {reset1+2.85u} {vddl} {reset1+2.85u+2n} 0
+ {first1} 0 {first1+2n} {vddl} {first1+2.3u} {vddl} {first1+2.3u+2n} 0
+ {second1} 0 {second1+2n} {vddl} {second1+2.3u} {vddl} {second1+2.3u+2n} 0
+ {read1} 0 {read1+2n} {vddl} {read1+5.1u} {vddl} {read1+5.1u+2n} 0
+ {reset2} 0 {reset2+2n} {vddl} {reset2+2.85u} {vddl} {reset2+2.85u+2n} 0
+ {first2} 0 {first2+2n} {vddl} {first2+2.3u} {vddl} {first2+2.3u+2n} 0
+ {second2} 0 {second2+2n} {vddl} {second2+2.3u} {vddl} {second2+2.3u+2n} 0
+ {read2} 0 {read2+2n} {vddl} {read2+5.1u} {vddl} {read2+5.1u+2n} 0
+ {reset3} 0 {reset3+2n} {vddl} {reset3+2.85u} {vddl} {reset3+2.85u+2n} 0
+ {first3} 0 {first3+2n} {vddl} {first3+2.3u} {vddl} {first3+2.3u+2n} 0
+ {second3} 0 {second3+2n} {vddl} {second3+2.3u} {vddl} {second3+2.3u+2n} 0
+ {read3} 0 {read3+2n} {vddl} {read3+5.1u} {vddl} {read3+5.1u+2n} 0)
Rsel15 sel_src sel15 1k

Vfb fb_src 0 dc {vddl} pwl(0 0
+ {reset1+0.1u} 0 {reset1+0.1u+2n} {vddl} {reset1+2.85u} {vddl} {reset1+2.85u+2n} 0
+ {first1+0.1u} 0 {first1+0.1u+2n} {vddl} {first1+2.3u} {vddl} {first1+2.3u+2n} 0
+ {second1+0.1u} 0 {second1+0.1u+2n} {vddl} {second1+2.3u} {vddl} {second1+2.3u+2n} 0
+ {read1+0.1u} 0 {read1+0.1u+2n} {vddl} {read1+5.1u} {vddl} {read1+5.1u+2n} 0
+ {reset2+0.1u} 0 {reset2+0.1u+2n} {vddl} {reset2+2.85u} {vddl} {reset2+2.85u+2n} 0
+ {first2+0.1u} 0 {first2+0.1u+2n} {vddl} {first2+2.3u} {vddl} {first2+2.3u+2n} 0
+ {second2+0.1u} 0 {second2+0.1u+2n} {vddl} {second2+2.3u} {vddl} {second2+2.3u+2n} 0
+ {read2+0.1u} 0 {read2+0.1u+2n} {vddl} {read2+5.1u} {vddl} {read2+5.1u+2n} 0
+ {reset3+0.1u} 0 {reset3+0.1u+2n} {vddl} {reset3+2.85u} {vddl} {reset3+2.85u+2n} 0
+ {first3+0.1u} 0 {first3+0.1u+2n} {vddl} {first3+2.3u} {vddl} {first3+2.3u+2n} 0
+ {second3+0.1u} 0 {second3+0.1u+2n} {vddl} {second3+2.3u} {vddl} {second3+2.3u+2n} 0
+ {read3+0.1u} 0 {read3+0.1u+2n} {vddl} {read3+5.1u} {vddl} {read3+5.1u+2n} 0)
Rfb fb_src fb 1k

* Row 15 is also reset for the first 0.3 us, so that its photodiode does not float in the operating point.
Vrst rst_src 0 dc 0 pwl(0 {vddl} 0.3u {vddl} 0.302u 0
+ {reset1+2.3u} 0 {reset1+2.3u+2n} {vddl} {reset1+2.8u} {vddl} {reset1+2.8u+2n} 0
+ {read1+2.3u} 0 {read1+2.3u+2n} {vddl} {read1+2.8u} {vddl} {read1+2.8u+2n} 0
+ {reset2+2.3u} 0 {reset2+2.3u+2n} {vddl} {reset2+2.8u} {vddl} {reset2+2.8u+2n} 0
+ {read2+2.3u} 0 {read2+2.3u+2n} {vddl} {read2+2.8u} {vddl} {read2+2.8u+2n} 0
+ {reset3+2.3u} 0 {reset3+2.3u+2n} {vddl} {reset3+2.8u} {vddl} {reset3+2.8u+2n} 0
+ {read3+2.3u} 0 {read3+2.3u+2n} {vddl} {read3+2.8u} {vddl} {read3+2.8u+2n} 0)
Rrst15 rst_src rst15 1k

* TWIN
* Row 14 is never selected, and is reset with row 15 and lit alike. Row 15's photodiode is judged
* against it across each pair, from before the first sample's select to after the second sample's
* deselect, so whatever the samples do to row 15 shows (pair_disturb_pct).
Rrst14 rst_src rst14 1k

Vshst shst_src 0 dc {vddl} pwl(0 0
+ {first1+0.1u} 0 {first1+0.1u+2n} {vddl} {first1+2.25u} {vddl} {first1+2.25u+2n} 0
+ {second1+0.1u} 0 {second1+0.1u+2n} {vddl} {second1+2.25u} {vddl} {second1+2.25u+2n} 0
+ {read1+0.1u} 0 {read1+0.1u+2n} {vddl} {read1+2.25u} {vddl} {read1+2.25u+2n} 0
+ {first2+0.1u} 0 {first2+0.1u+2n} {vddl} {first2+2.25u} {vddl} {first2+2.25u+2n} 0
+ {second2+0.1u} 0 {second2+0.1u+2n} {vddl} {second2+2.25u} {vddl} {second2+2.25u+2n} 0
+ {read2+0.1u} 0 {read2+0.1u+2n} {vddl} {read2+2.25u} {vddl} {read2+2.25u+2n} 0
+ {first3+0.1u} 0 {first3+0.1u+2n} {vddl} {first3+2.25u} {vddl} {first3+2.25u+2n} 0
+ {second3+0.1u} 0 {second3+0.1u+2n} {vddl} {second3+2.25u} {vddl} {second3+2.25u+2n} 0
+ {read3+0.1u} 0 {read3+0.1u+2n} {vddl} {read3+2.25u} {vddl} {read3+2.25u+2n} 0)
Rshst shst_src shst 1k

Vshsb shsb_src 0 dc {vddl} pwl(0 {vddl}
+ {first1+2.2u} {vddl} {first1+2.2u+2n} 0 {first1+2.3u} 0 {first1+2.3u+2n} {vddl}
+ {second1+2.2u} {vddl} {second1+2.2u+2n} 0 {second1+2.3u} 0 {second1+2.3u+2n} {vddl}
+ {read1+2.2u} {vddl} {read1+2.2u+2n} 0 {read1+2.3u} 0 {read1+2.3u+2n} {vddl}
+ {first2+2.2u} {vddl} {first2+2.2u+2n} 0 {first2+2.3u} 0 {first2+2.3u+2n} {vddl}
+ {second2+2.2u} {vddl} {second2+2.2u+2n} 0 {second2+2.3u} 0 {second2+2.3u+2n} {vddl}
+ {read2+2.2u} {vddl} {read2+2.2u+2n} 0 {read2+2.3u} 0 {read2+2.3u+2n} {vddl}
+ {first3+2.2u} {vddl} {first3+2.2u+2n} 0 {first3+2.3u} 0 {first3+2.3u+2n} {vddl}
+ {second3+2.2u} {vddl} {second3+2.2u+2n} 0 {second3+2.3u} 0 {second3+2.3u+2n} {vddl}
+ {read3+2.2u} {vddl} {read3+2.2u+2n} 0 {read3+2.3u} 0 {read3+2.3u+2n} {vddl})
Rshsb shsb_src shsb 1k

Vshrt shrt_src 0 dc 0 pwl(0 0
+ {read1+2.8u} 0 {read1+2.8u+2n} {vddl} {read1+5.05u} {vddl} {read1+5.05u+2n} 0
+ {read2+2.8u} 0 {read2+2.8u+2n} {vddl} {read2+5.05u} {vddl} {read2+5.05u+2n} 0
+ {read3+2.8u} 0 {read3+2.8u+2n} {vddl} {read3+5.05u} {vddl} {read3+5.05u+2n} 0)
Rshrt shrt_src shrt 1k

Vshrb shrb_src 0 dc {vddl} pwl(0 {vddl}
+ {read1+5.0u} {vddl} {read1+5.0u+2n} 0 {read1+5.1u} 0 {read1+5.1u+2n} {vddl}
+ {read2+5.0u} {vddl} {read2+5.0u+2n} 0 {read2+5.1u} 0 {read2+5.1u+2n} {vddl}
+ {read3+5.0u} {vddl} {read3+5.0u+2n} 0 {read3+5.1u} 0 {read3+5.1u+2n} {vddl})
Rshrb shrb_src shrb 1k

* RESET LEVELS
* Each reset finds VRST moved by its own amount, which stands in for the reset's kT/C noise. The
* amounts are numpy.random.default_rng(16).normal(0, 5e-3, 6), drawn once for the reset command
* and the read of each cycle in turn. They are far above kT/C (0.26 mV rms on 60 fF), so that a
* result which followed them would stand out of the simulator's error. A reset command's level is
* set 1 us after its SEL, a read's 30 ns after its signal sample's top gate opens, each before the
* RST that it is for.
.param shift1=-2.9736m shift2=3.1539m shift3=5.1968m shift4=5.1546m shift5=9.0892m shift6=-1.9259m
Vreset_level vrst vrst_stepped pwl(0 {-shift1}
+ {read1+2.28u} {-shift1} {read1+2.282u} {-shift2}
+ {reset2+1u} {-shift2} {reset2+1.002u} {-shift3}
+ {read2+2.28u} {-shift3} {read2+2.282u} {-shift4}
+ {reset3+1u} {-shift4} {reset3+1.002u} {-shift5}
+ {read3+2.28u} {-shift5} {read3+2.282u} {-shift6})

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

* LIGHT
* Steady from the start, as a still scene lights a pixel, about 0.1 V/us on PD. Each pair then spans
* about 0.4 V, down to about 0.8 V above V_T, and each read's signal sample, 8.35 us after its reset
* command, lies about 0.85 V down the window.
Iph14 pd14 0 6n
Iph15 pd15 0 6n

.include bench/lib/threshold.spice

.include bench/lib/settled_steps.spice

.control
set noaskquit
set wr_singlescale
set wr_vecnames
save v(pd14) v(pd15) v(outr) v(outs) v(sel_src) v(rst_src) v(shsb_src) v(shrb_src)

if $vt < 0.3
  echo "error: no threshold from the replica sweep"
  quit 1
end

tran 2n 43.1u 0 100n

* CYCLES
* Every instant is found on the bench's own drives, where their edges cross 0.5 V: SHSB falling
* for each sample, RST falling for the end of each reset, SHRB falling for the reset sample, and
* SEL falling for each command's end. The held outputs are taken 60 ns after a command's end. A
* failed meas keeps the sentinel, which fails the run.
let table = vector(3*16)
let disturbance = vector(3)
let failed = 0
let cycle = 0
while cycle < 3
  let sample_edge = 3*cycle + 1
  let command_edge = 4*cycle + 2
  let reset_edge = 2*cycle + 2
  let t_reset_end = -99
  let t_next_reset_end = -99
  let t_first = -99
  let t_second = -99
  let t_signal = -99
  let t_reset_sample = -99
  let t_first_end = -99
  let t_second_end = -99
  let t_read_end = -99
  meas tran t_reset_end when v(rst_src)=0.5 fall=$&reset_edge
  let edge = reset_edge + 1
  meas tran t_next_reset_end when v(rst_src)=0.5 fall=$&edge
  meas tran t_first when v(shsb_src)=0.5 fall=$&sample_edge
  let edge = sample_edge + 1
  meas tran t_second when v(shsb_src)=0.5 fall=$&edge
  let edge = sample_edge + 2
  meas tran t_signal when v(shsb_src)=0.5 fall=$&edge
  let edge = cycle + 1
  meas tran t_reset_sample when v(shrb_src)=0.5 fall=$&edge
  meas tran t_first_end when v(sel_src)=0.5 fall=$&command_edge
  let edge = command_edge + 1
  meas tran t_second_end when v(sel_src)=0.5 fall=$&edge
  let edge = command_edge + 2
  meas tran t_read_end when v(sel_src)=0.5 fall=$&edge
  if t_reset_end < 0 | t_next_reset_end < 0 | t_first < 0 | t_second < 0 | t_signal < 0
    let failed = failed + 1
  end
  if t_reset_sample < 0 | t_first_end < 0 | t_second_end < 0 | t_read_end < 0
    let failed = failed + 1
  end
  if failed > 0
    echo "error: cycle $&cycle lacks an edge of the bench's drives"
    quit 1
  end

  let reset_time = t_reset_end + 50n
  let next_reset_time = t_next_reset_end + 50n
  let first_held = t_first_end + 60n
  let second_held = t_second_end + 60n
  let read_held = t_read_end + 60n
  let reset_v = -99
  let first_v = -99
  let second_v = -99
  let signal_v = -99
  let reset_sample_v = -99
  let next_reset_v = -99
  let first_out = -99
  let second_out = -99
  let outr_held = -99
  let outs_held = -99
  meas tran reset_v find v(pd15) at=$&reset_time
  meas tran first_v find v(pd15) at=$&t_first
  meas tran second_v find v(pd15) at=$&t_second
  meas tran signal_v find v(pd15) at=$&t_signal
  meas tran reset_sample_v find v(pd15) at=$&t_reset_sample
  meas tran next_reset_v find v(pd15) at=$&next_reset_time
  meas tran first_out find v(outs) at=$&first_held
  meas tran second_out find v(outs) at=$&second_held
  meas tran outr_held find v(outr) at=$&read_held
  meas tran outs_held find v(outs) at=$&read_held
  if reset_v < -90 | first_v < -90 | second_v < -90 | signal_v < -90 | reset_sample_v < -90
    let failed = failed + 1
  end
  if next_reset_v < -90 | first_out < -90 | second_out < -90 | outr_held < -90 | outs_held < -90
    let failed = failed + 1
  end
  if failed > 0
    echo "error: cycle $&cycle had a measure that found nothing"
    quit 1
  end

  let row = 16*cycle
  let table[row] = reset_v
  let table[row + 1] = first_v
  let table[row + 2] = second_v
  let table[row + 3] = signal_v
  let table[row + 4] = reset_sample_v
  let table[row + 5] = next_reset_v
  let table[row + 6] = first_out
  let table[row + 7] = second_out
  let table[row + 8] = outr_held - outs_held
  let table[row + 15] = outs_held
  let table[row + 9] = t_reset_end
  let table[row + 10] = t_first
  let table[row + 11] = t_second
  let table[row + 12] = t_signal
  let table[row + 13] = t_reset_sample
  let table[row + 14] = t_next_reset_end

  * PAIR DISTURBANCE
  * Row 15's change across the pair, both ends deselected, against the twin's. The twin was reset
  * unselected and sits about a select kick higher, so its change is scaled by the two rows' ratio
  * over the wait between the samples, when both are deselected.
  let t_before = t_first - 2.25u
  let t_after = t_second_end + 50n
  let t_wait_start = t_first_end + 50n
  let t_wait_end = t_second - 2.25u
  let own_before = -99
  let own_after = -99
  let own_wait_start = -99
  let own_wait_end = -99
  let twin_before = -99
  let twin_after = -99
  let twin_wait_start = -99
  let twin_wait_end = -99
  meas tran own_before find v(pd15) at=$&t_before
  meas tran own_after find v(pd15) at=$&t_after
  meas tran own_wait_start find v(pd15) at=$&t_wait_start
  meas tran own_wait_end find v(pd15) at=$&t_wait_end
  meas tran twin_before find v(pd14) at=$&t_before
  meas tran twin_after find v(pd14) at=$&t_after
  meas tran twin_wait_start find v(pd14) at=$&t_wait_start
  meas tran twin_wait_end find v(pd14) at=$&t_wait_end
  if own_before < -90 | own_after < -90 | own_wait_start < -90 | own_wait_end < -90
    let failed = failed + 1
  end
  if twin_before < -90 | twin_after < -90 | twin_wait_start < -90 | twin_wait_end < -90
    let failed = failed + 1
  end
  if failed > 0
    echo "error: cycle $&cycle had a disturbance measure that found nothing"
    quit 1
  end
  let ratio = (own_wait_end - own_wait_start)/(twin_wait_end - twin_wait_start)
  let disturbance[cycle] = (own_after - own_before) - ratio*(twin_after - twin_before)
  let cycle = cycle + 1
end
let pair_disturb_pct = 100*vecmax(abs(disturbance))
echo "pair_disturb_pct = $&pair_disturb_pct"

* WINDOW
* Every sample must lie inside the gate window, from V_T + 0.47 V to V_T + 1.47 V.
let k = 0
while k < 3
  if table[16*k + 3] - $vt < 0.47
    echo "error: the read's signal sample of cycle $&k is below the window"
    quit 1
  end
  let k = k + 1
end
set transient = $curplot

* TABLE
setplot new
let index = vector(3)
let source = {$transient}.table
let reset_v = vector(3)
let first_v = vector(3)
let second_v = vector(3)
let signal_v = vector(3)
let reset_sample_v = vector(3)
let next_reset_v = vector(3)
let first_out = vector(3)
let second_out = vector(3)
let cds = vector(3)
let signal_out = vector(3)
let t_reset_end = vector(3)
let t_first = vector(3)
let t_second = vector(3)
let t_signal = vector(3)
let t_reset_sample = vector(3)
let t_next_reset_end = vector(3)
let k = 0
while k < 3
  let reset_v[k] = source[16*k]
  let first_v[k] = source[16*k + 1]
  let second_v[k] = source[16*k + 2]
  let signal_v[k] = source[16*k + 3]
  let reset_sample_v[k] = source[16*k + 4]
  let next_reset_v[k] = source[16*k + 5]
  let first_out[k] = source[16*k + 6]
  let second_out[k] = source[16*k + 7]
  let cds[k] = source[16*k + 8]
  let signal_out[k] = source[16*k + 15]
  let t_reset_end[k] = source[16*k + 9]
  let t_first[k] = source[16*k + 10]
  let t_second[k] = source[16*k + 11]
  let t_signal[k] = source[16*k + 12]
  let t_reset_sample[k] = source[16*k + 13]
  let t_next_reset_end[k] = source[16*k + 14]
  let k = k + 1
end
wrdata ndr.txt reset_v first_v second_v signal_v reset_sample_v next_reset_v first_out second_out signal_out cds t_reset_end t_first t_second t_signal t_reset_sample t_next_reset_end

* SWEEP
* OUTS tracking against PD over the window and 0.1 V above it, for VRST's tolerance and the reset's
* own step, the column's own transfer curve at this corner, against which the table's samples are
* referred to the gate.
alter rforce 1
let low = $vt + 0.47
let high = $vt + 1.57
dc vforce $&low $&high 0.01
let gate = v(pd15)
let out = v(outs)
wrdata transfer.txt gate out
.endc
.end
