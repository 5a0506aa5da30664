Supply: column current with row 15 at the top of the window, loop closed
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

.param row=15 gate=1

.control
set wr_singlescale
set wr_vecnames
* THRESHOLD AND LINE HOLD
* V_T of the replica by maximum-gm extrapolation at 50 mV less half the drain voltage. Below 27 C
* the kit's wire would be lighter than the specification's line, so line_hold lifts it back.
dc vrepg 0.3 1.5 0.01
let idrep = -i(vrepd)
let gmrep = deriv(idrep)
let gmmax = vecmax(gmrep)
let vt = 0
let k = 0
while k < length(gmrep)
  if gmrep[k] >= gmmax
    let vt = v(repg)[k] - idrep[k]/gmrep[k] - 0.025
  end
  let k = k + 1
end
let hold = 1
if $temp < 27
  let hold = 1/(1 + 0.00353*($temp - 27))
end
alterparam vt_mrd = $&vt
alterparam line_hold = $&hold
reset
set vt = "$&vt"
set hold = "$&hold"
echo "vt_mrd_v = $vt"

* CURRENTS FROM A TRANSIENT
* An operating point can leave a level shifter in either state, so the currents are averaged
* over the last microsecond of a 3 us transient instead.
tran 5n 3u
wrdata supply.txt i(vdda) i(vddl) i(vvref) i(vvrst) i(vvcm)
.endc
.end
