* sampler CDS bench
.include spice/sampler.spice

* SUPPLY AND REFERENCE
VDDA vdda 0 {vdd}
VCM vcm_src 0 0.6
RCM vcm_src vcm 2k

* CONVEYOR OUTPUT
* Six levels of the four output units' current, one per 5 us frame, stepping 200 ns into the frame.
IZ 0 z PWL(0 6u 0.2u 6u 0.205u 6u
+ 5.2u 6u 5.205u 16.4u
+ 10.2u 16.4u 10.205u 26.8u
+ 15.2u 26.8u 15.205u 37.2u
+ 20.2u 37.2u 20.205u 47.6u
+ 25.2u 47.6u 25.205u 58u)
CZ z 0 200f

* SWITCH DRIVES
* Reset tracks from the frame start, signal from 2.4 us, each sampled bottom plate first.
VSHRT shrt_src 0 PULSE({vdd} 0 2.25u 3n 3n 2.747u 5u)
VSHRTB shrtb_src 0 PULSE(0 {vdd} 2.25u 3n 3n 2.747u 5u)
VSHRB shrb_src 0 PULSE({vdd} 0 2.2u 3n 3n 97n 5u)
VSHST shst_src 0 PULSE(0 {vdd} 2.4u 3n 3n 2.047u 5u)
VSHSTB shstb_src 0 PULSE({vdd} 0 2.4u 3n 3n 2.047u 5u)
VSHSB shsb_src 0 PULSE({vdd} 0 4.4u 3n 3n 97n 5u)
RSHRT shrt_src shrt 1k
RSHRTB shrtb_src shrtb 1k
RSHRB shrb_src shrb 1k
RSHST shst_src shst 1k
RSHSTB shstb_src shstb 1k
RSHSB shsb_src shsb 1k

* DEVICE UNDER TEST
XDUT z outr outs shrt shrtb shrb shst shstb shsb vcm vdda 0 sampler
XLR outr 0 cap_cmim w=11.55u l=11.55u ; 200f next stage
XLS outs 0 cap_cmim w=11.55u l=11.55u

* TOP GATE REPLICA
* A top gate's NMOS and PMOS apart, each with 10 mV across it, are swept over Z's range after the
* transient. They give the PMOS's share of the gate's conductance at the top level.
VRZ rz 0 0.15
VRN rn rz 0.01
VRP rp rz 0.01
XRN rn vdda rz 0 sg13_hv_nmos w=4u l=0.45u
XRP rp 0 rz vdda sg13_hv_pmos w=4u l=0.45u

.option method=gear reltol=1e-4
.control
tran 1n 30u 0 5n

let levels = 6
let frame = 5u
let zr = vector(6)
let zs = vector(6)
let hr = vector(6)
let hs = vector(6)
let failed = 0

* HELD VALUES
let k = 0
while k < levels
  let tz = k*frame + 2.19u
  let th = k*frame + 4.9u
  let probe = -99
  meas tran probe find v(z) at=$&tz
  let zr[k] = probe
  if probe < -90
    let failed = failed + 1
  end
  let tz = k*frame + 4.39u
  let probe = -99
  meas tran probe find v(z) at=$&tz
  let zs[k] = probe
  if probe < -90
    let failed = failed + 1
  end
  let probe = -99
  meas tran probe find v(outr) at=$&th
  let hr[k] = probe
  if probe < -90
    let failed = failed + 1
  end
  let probe = -99
  meas tran probe find v(outs) at=$&th
  let hs[k] = probe
  if probe < -90
    let failed = failed + 1
  end
  let zr_k = zr[k]
  let hr_k = hr[k]
  let zs_k = zs[k]
  let hs_k = hs[k]
  let step_r_k = 1e3*(hr_k - zr_k)
  let step_s_k = 1e3*(hs_k - zs_k)
  echo "level $&k z_reset $&zr_k held_reset $&hr_k z_signal $&zs_k held_signal $&hs_k step_reset_mv $&step_r_k step_signal_mv $&step_s_k"
  let k = k + 1
end

* TIME CONSTANT
* Taken on the 26.8u to 37.2u step at 15.2 us, reset cap tracking, from the 20% and 80% crossings.
let v0 = -99
let v1 = -99
meas tran v0 find v(z) at=15.19u
meas tran v1 find v(z) at=17.19u
if v0 < -90
  let failed = failed + 1
end
if v1 < -90
  let failed = failed + 1
end
let v20 = v0 + 0.2*(v1 - v0)
let v80 = v0 + 0.8*(v1 - v0)
let t20 = -99
let t80 = -99
meas tran t20 when v(z)=$&v20 rise=1 from=15.2u
meas tran t80 when v(z)=$&v80 rise=1 from=15.2u
if t20 < 0
  let failed = failed + 1
end
if t80 < 0
  let failed = failed + 1
end
let tau_ns = (t80 - t20)/ln(4)*1e9

* ERROR AND LINEARITY
let held_error_mv = 1e3*max(vecmax(abs(hr - zr)), vecmax(abs(hs - zs)))
let slope_r = (mean(zr*hr) - mean(zr)*mean(hr))/(mean(zr*zr) - mean(zr)^2)
let offset_r = mean(hr) - slope_r*mean(zr)
let slope_s = (mean(zs*hs) - mean(zs)*mean(hs))/(mean(zs*zs) - mean(zs)^2)
let offset_s = mean(hs) - slope_s*mean(zs)
let inl_r = vecmax(abs(hr - slope_r*zr - offset_r))
let inl_s = vecmax(abs(hs - slope_s*zs - offset_s))
let inl_sampler_pct = 100*max(inl_r, inl_s)/1.3
* TOP-GATE INJECTION
* Each held value less the Z it tracked. The bottom plate opens first, so the bottom switch leaves a
* step that VCM sets, and the top gate's charge reaches the held value only through the bottom
* plate's parasitics. The span over the levels is the part that does not cancel in OUTR - OUTS.
let step_r = 1e3*(hr - zr)
let step_s = 1e3*(hs - zs)
let injection_mean_mv = (mean(step_r) + mean(step_s))/2
let injection_span_mv = max(vecmax(step_r) - vecmin(step_r), vecmax(step_s) - vecmin(step_s))
let injection_match_mv = vecmax(abs(step_r - step_s))
let z_top = zr[5]
set z_top = "$&z_top"
let iz = 6u + 10.4u*vector(6)
let r_load = (mean(iz*zr) - mean(iz)*mean(zr))/(mean(iz*iz) - mean(iz)^2)
let r_load_kohm = r_load/1k

echo "meas_failed = $&failed"
if failed > 0
  echo "error: $&failed measures found nothing"
else
  echo "gain_r = $&slope_r"
  echo "gain_s = $&slope_s"
  echo "offset_r = $&offset_r"
  echo "offset_s = $&offset_s"
  echo "r_load_kohm = $&r_load_kohm"
  echo "tau_ns = $&tau_ns"
  echo "held_error_mv = $&held_error_mv"
  echo "inl_sampler_pct = $&inl_sampler_pct"
  echo "injection_mean_mv = $&injection_mean_mv"
  echo "injection_span_mv = $&injection_span_mv"
  echo "injection_match_mv = $&injection_match_mv"
end

* PMOS SHARE
dc VRZ 0.05 1.8 0.01
let share = i(VRP)/(i(VRN) + i(VRP))
let share_found = -1
meas dc share_found find share at=$z_top
if share_found < 0
  echo "error: the PMOS share found nothing"
else
  echo "pmos_share_top = $&share_found"
end
.endc
.end
