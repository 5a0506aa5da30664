pixel switch on-resistance testbench
.include spice/pixel_switches.spice

* SUPPLY AND SELECT
Vsel sel 0 {vdd}

* SELECT SWITCH
* COL is held at 0.4 V and the pixel's full-scale 10 uA is drawn out of A, as in a read.
Vcol col 0 0.4
Ipixel a_col 0 10u
Xcol a_col col sns_open sel 0 pixel_switches

* SENSE SWITCH
Vsns sns 0 0.4
Isense a_sns 0 10u
Xsns a_sns col_open sns sel 0 pixel_switches

.option method=gear reltol=1e-4

.control
set noaskquit
op
let ron_msl_kohm = (v(col) - v(a_col))/10u/1k
let ron_msn_kohm = (v(sns) - v(a_sns))/10u/1k
let ron_path_kohm = ron_msl_kohm + ron_msn_kohm
echo ron_msl_kohm = $&ron_msl_kohm
echo ron_msn_kohm = $&ron_msn_kohm
echo ron_path_kohm = $&ron_path_kohm
.endc
.end
