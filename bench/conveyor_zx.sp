conveyor X impedance and supply current
.include spice/conveyor.spice

* SUPPLY AND REFERENCE
Vdda vdda 0 {vdd}
Vidd vdda vdda_block 0
Biref vdda iref i = 5u*iref_scale*(temper+273.15)/300.15

* Y SERVO
* Holds X at 0.45 V in the operating point only. The 1 Gohm / 1 F filter opens the servo above
* a few nHz, so every ac point sees Y as a fixed source. The sigmoid bounds Y to 0.9..2.1 V to
* keep the operating point away from runaway solutions.
Bservo y_servo 0 v = 0.9 + 1.2/(1 + exp(-2000*(0.45 - v(x))))
Rservo y_servo y 1g
Cservo y 0 1
.nodeset v(y)=1.4

* DEVICE UNDER TEST
Xconveyor y x z iref vdda_block 0 conveyor
Ipixel x 0 1.5u
Itest 0 x dc 0 ac 1
XRload z 0 0 rppd w=2u l=36.45u b=4

.param iref_scale=1
.option method=gear reltol=1e-4

.control
ac lin 1 1 1
let zx_dc_kohm = mag(v(x))/1000
echo zx_dc_kohm = $&zx_dc_kohm

ac lin 1 3meg 3meg
let zx_3mhz_kohm = mag(v(x))/1000
let zx_3mhz_deg = 180/pi*cph(v(x))
echo zx_3mhz_kohm = $&zx_3mhz_kohm
echo zx_3mhz_deg = $&zx_3mhz_deg

* A failed meas keeps the value set before it, so the sentinel stands for a failure.
tran 10n 2u
let idd_avg = -1
meas tran idd_avg avg i(Vidd) from=0.5u to=2u
if idd_avg > 0
  let idd_conveyor_ua = idd_avg*1e6
  echo idd_conveyor_ua = $&idd_conveyor_ua
else
  echo "error: no conveyor supply current"
end
.endc
.end
