* LINE HOLD
* These decks cannot reload (see the threshold servo), so below 27 C the line segments are lifted
* to their nominal 250 ohm by alter, where the kit's wire would be lighter.
.param line_hold=1 line_scale=1

.control
let hold = 1
if $temp < 27
  let hold = 1/(1 + 0.00353*($temp - 27))
end
let rseg = 250*hold
set rseg = "$&rseg"
alter @r.xdut.xarray.xrc0.r1[resistance] = $rseg
alter @r.xdut.xarray.xrc1.r1[resistance] = $rseg
alter @r.xdut.xarray.xrc2.r1[resistance] = $rseg
alter @r.xdut.xarray.xrc3.r1[resistance] = $rseg
alter @r.xdut.xarray.xrc4.r1[resistance] = $rseg
alter @r.xdut.xarray.xrc5.r1[resistance] = $rseg
alter @r.xdut.xarray.xrc6.r1[resistance] = $rseg
alter @r.xdut.xarray.xrc7.r1[resistance] = $rseg
alter @r.xdut.xarray.xrc8.r1[resistance] = $rseg
alter @r.xdut.xarray.xrc9.r1[resistance] = $rseg
alter @r.xdut.xarray.xrc10.r1[resistance] = $rseg
alter @r.xdut.xarray.xrc11.r1[resistance] = $rseg
alter @r.xdut.xarray.xrc12.r1[resistance] = $rseg
alter @r.xdut.xarray.xrc13.r1[resistance] = $rseg
alter @r.xdut.xarray.xrc14.r1[resistance] = $rseg
alter @r.xdut.xarray.xrc15.r1[resistance] = $rseg
alter @r.xdut.xarray.xrs0.r1[resistance] = $rseg
alter @r.xdut.xarray.xrs1.r1[resistance] = $rseg
alter @r.xdut.xarray.xrs2.r1[resistance] = $rseg
alter @r.xdut.xarray.xrs3.r1[resistance] = $rseg
alter @r.xdut.xarray.xrs4.r1[resistance] = $rseg
alter @r.xdut.xarray.xrs5.r1[resistance] = $rseg
alter @r.xdut.xarray.xrs6.r1[resistance] = $rseg
alter @r.xdut.xarray.xrs7.r1[resistance] = $rseg
alter @r.xdut.xarray.xrs8.r1[resistance] = $rseg
alter @r.xdut.xarray.xrs9.r1[resistance] = $rseg
alter @r.xdut.xarray.xrs10.r1[resistance] = $rseg
alter @r.xdut.xarray.xrs11.r1[resistance] = $rseg
alter @r.xdut.xarray.xrs12.r1[resistance] = $rseg
alter @r.xdut.xarray.xrs13.r1[resistance] = $rseg
alter @r.xdut.xarray.xrs14.r1[resistance] = $rseg
alter @r.xdut.xarray.xrs15.r1[resistance] = $rseg
.endc
