amplifier open-loop testbench
.include spice/amplifier.spice
.include spice/conveyor.spice

* SUPPLY AND BIAS
Vdda vdda 0 {vdd}
Vsense vdda vdda_amp 0
Biref vdda iref I = 5u*iref_scale*(temper+273.15)/300.15
Vref ref 0 0.4
Rref ref inp 10
Vfb fb_src 0 {vdd}
Rfb fb_src fb 1k
Rfbb fbb 0 1k
Vxs xs_src 0 0.4
Rxs xs_src xs 10k

* DEVICE UNDER TEST
Xamp inp sns xs out fb fbb iref vdda_amp 0 amplifier

* COLUMN LOAD
* OUT drives the conveyor's Y and its wire as in the column. X carries a bottom-of-window pixel
* current, and Z the sampler's 25 kohm.
Birefc vdda irefc I = 5u*iref_scale*(temper+273.15)/300.15
Xconveyor out x z irefc vdda 0 conveyor
Ipixel x 0 1.5u
XRload z 0 0 rppd w=2u l=36.45u b=4
XCY out 0 cparasitic c=5f

* DC SERVO
* Vshift sets OUT at 1.5 V. The inductor must stay huge, because at 1 Hz its reactance
* loads OUT and has to sit well above the amplifier's output resistance.
Vshift out out_shift 1.1
Lservo out_shift sns 1e12
Cservo sns drive 1
Vdrive drive 0 dc 0 ac 1

.param iref_scale=1
.option method=gear reltol=1e-4

.control
set noaskquit

* OPERATING POINT
op
echo vout_op = $&v(out)
echo vsns_op = $&v(sns)

* OPEN-LOOP RESPONSE
* pm_deg is the amplifier's own margin as a unity-gain follower from SNS to OUT. The column loop's
* margin, with the conveyor and both lines in it, is the loop bench's. A failed meas keeps the
* value set before it, so each figure is printed only when its sentinel was overwritten.
ac dec 20 1 1g
let h = -v(out)/v(sns)
let hdb = db(h)
let hph = cph(h)*180/pi
let a0_db = -999
let ugf = -1
let phu = 999
meas ac a0_db find hdb at=1
meas ac ugf when hdb=0
meas ac phu find hph when hdb=0
if a0_db > -999
  echo a0_db = $&a0_db
else
  echo "error: no gain at 1 Hz"
end
if ugf > 0 & phu < 999
  let ugf_mhz = ugf/1e6
  let pm_deg = 180 + phu
  echo ugf_mhz = $&ugf_mhz
  echo pm_deg = $&pm_deg
else
  echo "error: no unity-gain crossing up to 1 GHz"
end
set a0_min = $&a0_db

* NOISE
noise v(out) vdrive lin 1 100k 100k
setplot noise1
let noise_in_nv = inoise_spectrum*1e9
echo noise_in_nv = $&noise_in_nv

* SUPPLY CURRENT
tran 10n 3u
let idd = -1
meas tran idd avg i(vsense) from=1u to=3u
if idd > 0
  let idd_amplifier_ua = idd*1e6
  echo idd_amplifier_ua = $&idd_amplifier_ua
else
  echo "error: no supply current"
end

* GAIN OVER THE OUTPUT RANGE
foreach vout 1.0 1.2 2.0 2.2
  let shift = $vout - 0.4
  alter vshift dc = $&shift
  ac dec 10 1 10
  let hlow = db(-v(out)/v(sns))
  let a0_here = -999
  meas ac a0_here find hlow at=1
  if a0_here = -999
    echo "error: no gain at 1 Hz with OUT at $vout V"
  end
  if a0_here < $a0_min
    set a0_min = $&a0_here
  end
  echo a0 at vout $vout: $&a0_here dB
end
echo a0_min_db = $a0_min
.endc
.end
