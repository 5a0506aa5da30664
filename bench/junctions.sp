Junctions: drain areas and node capacitance of one pixel's drain node
.include spice/pixel_switches.spice
.include spice/pixel.spice

* SUPPLIES
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}

* PIXEL
* Selected, gate at the middle of a tt window, both lines held at 0.4 V. An AC current into A reads
* the node's capacitance.
Vpd pd 0 1.65
Vsel sel 0 {vdd}
Vrstb rstb 0 {vdd}
Vvrst vrst 0 2.15
Rcol col col_src 100meg
Vcol col_src 0 0.4
Rsns sns sns_src 100meg
Vsns sns_src 0 0.4
Xpixel pd vrst rstb sel col sns 0 pixel
Itest 0 xpixel.a dc 0 ac 1

.control
op
let mrd_ad_um2 = @n.xpixel.xmrd.nsg13_hv_nmos[ad]*1e12
echo "mrd_ad_um2 = $&mrd_ad_um2"
ac lin 1 1meg 1meg
let drain_node_ff = 1e15*imag(1/v(xpixel.a))/(2*pi*1e6)
echo "drain_node_ff = $&drain_node_ff"
.endc
.end
