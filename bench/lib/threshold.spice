* THRESHOLD AND LINE HOLD
* V_T of the replica by maximum-gm extrapolation at 50 mV less half the drain voltage. Below 27 C
* the kit's wire would be lighter than the specification's line, so line_hold lifts it back.
.control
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
.endc
