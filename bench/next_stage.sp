Next stage: rows 0 and 15 read alternately into a sampling next stage, with its reset or without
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

* COLUMN UNDER TEST
* The column's pair comes out on column_outr and column_outs. The references' 200 fF loads on outr
* and outs are the next stage's sample caps, each behind its own switch.
XDUT vdda vddl 0 vref vrst vcm irefc irefa
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11 rst12 rst13 rst14 rst15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ fb shrb shrt shsb shst
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ column_outr column_outs column

* READS
* Nine back-to-back reads with the sequencer's timing from SEL, rows 0 and 15 in turn: FB_EN at
* 0.1 us, the signal sample at 2.2 us (bottom plate, top gate one clock later, bottom plate back on
* VCM), RST from 2.3 to 2.8 us, SHR tracking from 2.8 us, the reset sample at 5.0 us and the
* deselect at 5.1 us. Read k starts at first + k*period.
.param first=0.5u period=5.2u
Vsel0 sel0_src 0 pulse(0 {vddl} {first} 2n 2n 5.098u {2*period})
Rsel0 sel0_src sel0 1k
Vsel15 sel15_src 0 pulse(0 {vddl} {first+period} 2n 2n 5.098u {2*period})
Rsel15 sel15_src sel15 1k
Vrst0 rst0_src 0 pulse(0 {vddl} {first+2.3u} 2n 2n 0.498u {2*period})
Rrst0 rst0_src rst0 1k
Vrst15 rst15_src 0 pulse(0 {vddl} {first+period+2.3u} 2n 2n 0.498u {2*period})
Rrst15 rst15_src rst15 1k
Vfb fb_src 0 pulse(0 {vddl} {first+0.1u} 2n 2n 4.998u {period})
Rfb fb_src fb 1k
Vshst shst_src 0 pulse(0 {vddl} {first+0.1u} 2n 2n 2.148u {period})
Rshst shst_src shst 1k
Vshsb shsb_src 0 pulse({vddl} 0 {first+2.2u} 2n 2n 0.098u {period})
Rshsb shsb_src shsb 1k
Vshrt shrt_src 0 pulse(0 {vddl} {first+2.8u} 2n 2n 2.248u {period})
Rshrt shrt_src shrt 1k
Vshrb shrb_src 0 pulse({vddl} 0 {first+5.0u} 2n 2n 0.098u {period})
Rshrb shrb_src shrb 1k

* GATE LEVELS
* Reads 0 to 8 are row 0 bottom, 15 top, 0 top, 15 bottom, 0 bottom, 15 bottom, 0 top, 15 top and
* 0 bottom, so each row is read at each level once after the other row at the top and once after
* it at the bottom. A bench source through 1 kohm holds each gate. A bottom read's gate steps to
* V_T + 0.47 V at its SEL and back to the window top at its RST, where the reset sample is taken.
.param gate_top={vt_mrd + 1.47} gate_bottom={vt_mrd + 0.47}
Vpd0 pd0_src 0 pwl(0 {gate_bottom}
+ {first+2.3u} {gate_bottom} {first+2.302u} {gate_top}
+ {first+4*period} {gate_top} {first+4*period+2n} {gate_bottom}
+ {first+4*period+2.3u} {gate_bottom} {first+4*period+2.302u} {gate_top}
+ {first+8*period} {gate_top} {first+8*period+2n} {gate_bottom}
+ {first+8*period+2.3u} {gate_bottom} {first+8*period+2.302u} {gate_top})
Rpd0 pd0_src pd0 1k
Vpd15 pd15_src 0 pwl(0 {gate_top}
+ {first+3*period} {gate_top} {first+3*period+2n} {gate_bottom}
+ {first+3*period+2.3u} {gate_bottom} {first+3*period+2.302u} {gate_top}
+ {first+5*period} {gate_top} {first+5*period+2n} {gate_bottom}
+ {first+5*period+2.3u} {gate_bottom} {first+5*period+2.302u} {gate_top})
Rpd15 pd15_src pd15 1k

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

* NEXT STAGE
* Its switches close on the clock edge 50 ns after out_valid rises (5.15 us) and open on the next
* one, 50 ns before out_valid falls. Under the rule its caps are reset to next_level from 4.0 to
* 4.5 us of every read. Without it (reset_rule = 0, a run outside CI) the reset drive stays low
* and each cap keeps the previous read's pair until it samples again.
.param reset_rule=1 next_level=0.6
Vrule rule_level 0 {reset_rule}
Rrule rule_level 0 1meg
Vnext_sample next_sample_src 0 pulse(0 {vdd} {first+5.15u} 2n 2n 0.098u {period})
Rnext_sample next_sample_src next_sample 1k
Vnext_reset next_reset_src 0 pulse(0 {vdd*reset_rule} {first+4.0u} 2n 2n 0.498u {period})
Rnext_reset next_reset_src next_reset 1k
Vnext_level next_level_src 0 {next_level}
Rnext_level next_level_src next_level 1k
XNSR column_outr next_sample outr 0 sg13_hv_nmos w=1u l=0.45u
XNSS column_outs next_sample outs 0 sg13_hv_nmos w=1u l=0.45u
XNRR outr next_reset next_level 0 sg13_hv_nmos w=1u l=0.45u
XNRS outs next_reset next_level 0 sg13_hv_nmos w=1u l=0.45u

.include bench/lib/threshold.spice

.control
set noaskquit
save v(column_outr) v(column_outs) v(outr) v(outs) v(vrst) v(rule_level)

* The threshold sweep leaves V_T at 0 when it fails.
if $vt < 0.3
  echo "error: no threshold from the replica sweep"
  quit 1
end

tran 2n 47.5u 0 100n
let rule = -99
meas tran rule find v(rule_level) at=0.4u
if rule < -90
  echo "error: the rule's level was not found"
  quit 1
end

* WINDOW
* The transient must keep the window that the threshold sweep placed.
let vrst_v = -99
meas tran vrst_v find v(vrst) at=0.4u
if abs(vrst_v - $vt - 1.47) > 0.001
  echo "error: VRST is $&vrst_v V, not V_T + 1.47 V, in the transient with reset_rule = $&rule"
  quit 1
end

* HELD PAIRS
* Each pair is taken at 5.14 us of its read on the column's outputs, before the next stage
* samples, and at 5.3 us on the next stage's caps, after its switches open. A failed meas keeps
* the value set before it, so the sentinel stands for a failure.
let failed = 0
let cds = vector(9)
let column_cds = vector(9)
let share_sum = 0
let share_count = 0
let read = 0
while read < 9
  let t_before = 0.5u + read*5.2u + 5.14u
  let t_held = 0.5u + read*5.2u + 5.3u
  let column_r = -99
  meas tran column_r find v(column_outr) at=$&t_before
  let column_s = -99
  meas tran column_s find v(column_outs) at=$&t_before
  let load_r = -99
  meas tran load_r find v(outr) at=$&t_before
  let load_s = -99
  meas tran load_s find v(outs) at=$&t_before
  let shared_r = -99
  meas tran shared_r find v(column_outr) at=$&t_held
  let shared_s = -99
  meas tran shared_s find v(column_outs) at=$&t_held
  let held_r = -99
  meas tran held_r find v(outr) at=$&t_held
  let held_s = -99
  meas tran held_s find v(outs) at=$&t_held
  if column_r < -90 | column_s < -90 | load_r < -90 | load_s < -90
    let failed = failed + 1
  end
  if shared_r < -90 | shared_s < -90 | held_r < -90 | held_s < -90
    let failed = failed + 1
  end
  let cds[read] = held_r - held_s
  let column_cds[read] = column_r - column_s

  * SHARE
  * The step on each column output when the switch closes, over the step that would take the
  * output to the cap's level, where that gap is at least 0.1 V.
  if (read > 0) & (abs(column_r - load_r) > 0.1)
    let share_sum = share_sum + (column_r - shared_r)/(column_r - load_r)
    let share_count = share_count + 1
  end
  if (read > 0) & (abs(column_s - load_s) > 0.1)
    let share_sum = share_sum + (column_s - shared_s)/(column_s - load_s)
    let share_count = share_count + 1
  end
  let read = read + 1
end
echo "meas_failed = $&failed"
if failed > 0
  echo "error: $&failed reads had a measure that found nothing"
  quit 1
end
if share_count < 4
  echo "error: only $&share_count outputs met their cap 0.1 V away"
  quit 1
end
let share = share_sum/share_count

* FULL SCALE AND MEMORY
* Full scale is the next stage's CDS result at the bottom of the window less that at the top,
* over the 1 V window, from the mean of reads 1 to 8, in which each level follows each level
* twice. Each row at each level is compared after the other row at the bottom and at the top:
* row 0 at the bottom in reads 4 and 8, row 0 at the top in 6 and 2, row 15 at the top in 1 and
* 7, row 15 at the bottom in 5 and 3.
let full_scale = (cds[3] + cds[4] + cds[5] + cds[8] - cds[1] - cds[2] - cds[6] - cds[7])/4
let column_full_scale = column_cds[3] + column_cds[4] + column_cds[5] + column_cds[8]
let column_full_scale = (column_full_scale - column_cds[1] - column_cds[2] - column_cds[6] - column_cds[7])/4
let change = vector(4)
let change[0] = cds[4] - cds[8]
let change[1] = cds[6] - cds[2]
let change[2] = cds[1] - cds[7]
let change[3] = cds[5] - cds[3]
let column_change = vector(4)
let column_change[0] = column_cds[4] - column_cds[8]
let column_change[1] = column_cds[6] - column_cds[2]
let column_change[2] = column_cds[1] - column_cds[7]
let column_change[3] = column_cds[5] - column_cds[3]
let memory = vecmax(abs(change))/full_scale
let column_memory = vecmax(abs(column_change))/column_full_scale
if full_scale < 0.2
  echo "error: full scale at the next stage is $&full_scale V, the reads did not span the window"
  quit 1
end

* FIGURES
* column_memory_pct is the same comparison on the column's own outputs before the next stage
* samples, which shows the part of the memory that the column leaves by itself.
let full_scale_mv = 1000*full_scale
let memory_pct = 100*memory
let column_memory_pct = 100*column_memory
if rule < 0.5
  echo "full_scale_no_reset_mv = $&full_scale_mv"
  echo "memory_no_reset_pct = $&memory_pct"
  echo "share_no_reset = $&share"
else
  echo "full_scale_reset_mv = $&full_scale_mv"
  echo "memory_reset_pct = $&memory_pct"
  echo "share_reset = $&share"
  echo "column_memory_pct = $&column_memory_pct"
end
.endc
.end
