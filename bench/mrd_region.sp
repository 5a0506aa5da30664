MRD region: kit-model curves of a bare readout transistor

* THRESHOLD REPLICA
Vrepd repd 0 0.05
Vrepg repg 0 1
Xrep repd repg 0 0 sg13_hv_nmos w=1.2u l=8u

* The threshold block sets both by alterparam, so they must exist.
.param vt_mrd=0.68 line_hold=1

* READOUT TRANSISTOR
* Same size as the pixel's MRD, source and bulk at ground.
Vd d 0 0.4
Vg g 0 1.5
XMRD d g 0 0 sg13_hv_nmos w=1.2u l=8u

.include bench/lib/threshold.spice

.control
set wr_singlescale
set wr_vecnames

* TRANSFER CURVES
* Sweep ends carry a small excess so that rounding does not drop the last point.
let glo = $vt + 0.3
let ghi = $vt + 1.6005
set glo = "$&glo"
set ghi = "$&ghi"
dc vg $glo $ghi 0.01 vd 0.05 1.5 0.05
let gate = v(g)
let drain = v(d)
let current = -i(vd)
let vt = $vt + 0*gate
wrdata mrd.txt gate drain current vt

* OUTPUT CURVES
let gbot = $vt + 0.47
let gtop = $vt + 1.4705
set gbot = "$&gbot"
set gtop = "$&gtop"
dc vd 0 1.5001 0.01 vg $gbot $gtop 0.25
let gate = v(g)
let drain = v(d)
let current = -i(vd)
wrdata mrd_output.txt gate drain current
.endc
.end
