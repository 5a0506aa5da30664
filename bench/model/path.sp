Model path: drain drop across the select switch and the column line, and the select kick into a floating photodiode
.include spice/pixel.spice
.include spice/array.spice

* SUPPLIES AND REFERENCES
Vdda vdda 0 {vdd}
.include bench/lib/references.spice
.include bench/lib/photodiodes.spice
Rirefc irefc 0 100k
Rirefa irefa 0 100k

* SELECT AND RESET
* Row 15 or row 0, as the row parameter says, selected until 2 us. Every photodiode is reset
* to VRST until 1 us and floats after that.
Vselh0 selh0_src 0 pwl(0 {row == 0 ? vdd : 0} 2u {row == 0 ? vdd : 0} 2.01u 0)
Rselh0 selh0_src selh0 1k
Vselh15 selh15_src 0 pwl(0 {row == 15 ? vdd : 0} 2u {row == 15 ? vdd : 0} 2.01u 0)
Rselh15 selh15_src selh15 1k
Vsel_off sel_off 0 0
Rselh1 sel_off selh1 1k
Rselh2 sel_off selh2 1k
Rselh3 sel_off selh3 1k
Rselh4 sel_off selh4 1k
Rselh5 sel_off selh5 1k
Rselh6 sel_off selh6 1k
Rselh7 sel_off selh7 1k
Rselh8 sel_off selh8 1k
Rselh9 sel_off selh9 1k
Rselh10 sel_off selh10 1k
Rselh11 sel_off selh11 1k
Rselh12 sel_off selh12 1k
Rselh13 sel_off selh13 1k
Rselh14 sel_off selh14 1k
Vrstb rstb 0 pwl(0 0 1u 0 1.01u {vdd})

* ARRAY
* The column line's end is held at VREF, as the loop holds X in plain mode. The sense line
* carries no current, so its end shows the selected drain.
Vcol colx 0 0.4
XARRAY pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ rstb rstb rstb rstb rstb rstb rstb rstb rstb rstb rstb rstb rstb rstb rstb rstb
+ selh0 selh1 selh2 selh3 selh4 selh5 selh6 selh7 selh8 selh9 selh10 selh11 selh12 selh13 selh14 selh15
+ colx snsx vrst 0 array

.param row=15

.include bench/lib/threshold.spice

.control
* PATH RESISTANCE
* Top of the window, photodiodes held at VRST in the operating point.
alterparam row = 0
reset
op
let path_row0 = (0.4 - v(snsx))/(-i(vcol))
set path_row0 = "$&path_row0"
alterparam row = 15
reset
op
let path_row15 = (0.4 - v(snsx))/(-i(vcol))
let r_line = (path_row15 - $path_row0)*16/15
let r_select = $path_row0 - r_line/16
let r_line_kohm = r_line/1k
let r_select_kohm = r_select/1k
echo r_line_kohm = $&r_line_kohm
echo r_select_kohm = $&r_select_kohm

* SELECT KICK
* Row 15 is deselected at 2 us with its photodiode floating. The drain falls from its held
* value to 0 V, and the photodiode follows by the coupling ratio. The ratio depends on the
* channel's charge, so it is taken at the top, the middle and the bottom of the window.
foreach offset 1.47 0.97 0.47
  let level = $vt + $offset
  alter vvrst dc = $&level
  tran 1n 2.2u
  meas tran pd_before find v(pd15) at=1.99u
  meas tran pd_after find v(pd15) at=2.15u
  meas tran drain_before find v(xarray.xp15.a) at=1.99u
  meas tran drain_after find v(xarray.xp15.a) at=2.15u
  let kick = (pd_before - pd_after)/(drain_before - drain_after)
  echo kick_$offset = $&kick
end
.endc
.end
