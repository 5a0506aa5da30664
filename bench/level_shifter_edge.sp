* level shifter edge bench
.include spice/level_shifter.spice

* SUPPLIES
* The driver has its own VDDL source so that idle_ua holds the shifter alone.
VDDA vdda 0 {vdd}
VDDL vddl 0 {vddl}
VDRV vdrv 0 {vddl}

* INPUT DRIVER
VSRC src 0 PULSE({vddl} 0 20n 2n 2n 100n 200n)
XDN in src 0 0 sg13_lv_nmos w=0.5u l=0.13u
XDP in src vdrv vdrv sg13_lv_pmos w=1u l=0.13u

* DEVICE UNDER TEST
XDUT in out outb vddl vdda 0 level_shifter
CLOUT out 0 30f
CLOUTB outb 0 30f

.option method=gear reltol=1e-4
.control
tran 0.02n 420n 0 0.2n

let failed = 0
let vdda_v = -99
let vddl_v = -99
meas tran vdda_v find v(vdda) at=10n
meas tran vddl_v find v(vddl) at=10n
if vdda_v < -90
  let failed = failed + 1
end
if vddl_v < -90
  let failed = failed + 1
end
let half_l = vddl_v/2
let half_h = vdda_v/2

* DELAYS
* The second input cycle is measured, the first one clears the initial state.
let t_in_rise = -99
let t_out_rise = -99
let t_in_fall = -99
let t_out_fall = -99
meas tran t_in_rise when v(in)=$&half_l rise=1 from=200n
meas tran t_out_rise when v(out)=$&half_h rise=1 from=200n
meas tran t_in_fall when v(in)=$&half_l fall=1 from=300n
meas tran t_out_fall when v(out)=$&half_h fall=1 from=300n
if t_in_rise < 0
  let failed = failed + 1
end
if t_out_rise < 0
  let failed = failed + 1
end
if t_in_fall < 0
  let failed = failed + 1
end
if t_out_fall < 0
  let failed = failed + 1
end
let delay_rise_ns = (t_out_rise - t_in_rise)*1e9
let delay_fall_ns = (t_out_fall - t_in_fall)*1e9

* IDLE CURRENT
* Both static states, each averaged over the last 30 ns before the next input edge.
let i_high = -99
let i_low = -99
let supply = -i(VDDA) - i(VDDL)
meas tran i_high avg supply from=285n to=315n
meas tran i_low avg supply from=385n to=415n
if i_high < -90
  let failed = failed + 1
end
if i_low < -90
  let failed = failed + 1
end
let idle_ua = max(abs(i_high), abs(i_low))*1e6

echo "meas_failed = $&failed"
if failed > 0
  echo "error: $&failed measures found nothing"
else
  echo "vdda_v = $&vdda_v"
  echo "vddl_v = $&vddl_v"
  echo "delay_rise_ns = $&delay_rise_ns"
  echo "delay_fall_ns = $&delay_fall_ns"
  echo "idle_ua = $&idle_ua"
end
.endc
.end
