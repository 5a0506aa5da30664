Follower: the conveyor's local loop broken at the shunt gate, column line on X
.include spice/pixel.spice
.include spice/array.spice

* SUPPLIES
Vdda vdda 0 {vdd}

.include bench/lib/references.spice

* SWITCH DRIVES AT VDDA LEVELS
* The loop needs no logic, so the level shifters' outputs are stood in by sources through 1 kohm.
Vselh0 selh0_src 0 {row == 0 ? vdd : 0}
Rselh0 selh0_src selh0 1k
Vselh1 selh1_src 0 {row == 1 ? vdd : 0}
Rselh1 selh1_src selh1 1k
Vselh2 selh2_src 0 {row == 2 ? vdd : 0}
Rselh2 selh2_src selh2 1k
Vselh3 selh3_src 0 {row == 3 ? vdd : 0}
Rselh3 selh3_src selh3 1k
Vselh4 selh4_src 0 {row == 4 ? vdd : 0}
Rselh4 selh4_src selh4 1k
Vselh5 selh5_src 0 {row == 5 ? vdd : 0}
Rselh5 selh5_src selh5 1k
Vselh6 selh6_src 0 {row == 6 ? vdd : 0}
Rselh6 selh6_src selh6 1k
Vselh7 selh7_src 0 {row == 7 ? vdd : 0}
Rselh7 selh7_src selh7 1k
Vselh8 selh8_src 0 {row == 8 ? vdd : 0}
Rselh8 selh8_src selh8 1k
Vselh9 selh9_src 0 {row == 9 ? vdd : 0}
Rselh9 selh9_src selh9 1k
Vselh10 selh10_src 0 {row == 10 ? vdd : 0}
Rselh10 selh10_src selh10 1k
Vselh11 selh11_src 0 {row == 11 ? vdd : 0}
Rselh11 selh11_src selh11 1k
Vselh12 selh12_src 0 {row == 12 ? vdd : 0}
Rselh12 selh12_src selh12 1k
Vselh13 selh13_src 0 {row == 13 ? vdd : 0}
Rselh13 selh13_src selh13 1k
Vselh14 selh14_src 0 {row == 14 ? vdd : 0}
Rselh14 selh14_src selh14 1k
Vselh15 selh15_src 0 {row == 15 ? vdd : 0}
Rselh15 selh15_src selh15 1k
Vrstb rstb_src 0 {vdd}
Rrstb0 rstb_src rstb0 1k
Rrstb1 rstb_src rstb1 1k
Rrstb2 rstb_src rstb2 1k
Rrstb3 rstb_src rstb3 1k
Rrstb4 rstb_src rstb4 1k
Rrstb5 rstb_src rstb5 1k
Rrstb6 rstb_src rstb6 1k
Rrstb7 rstb_src rstb7 1k
Rrstb8 rstb_src rstb8 1k
Rrstb9 rstb_src rstb9 1k
Rrstb10 rstb_src rstb10 1k
Rrstb11 rstb_src rstb11 1k
Rrstb12 rstb_src rstb12 1k
Rrstb13 rstb_src rstb13 1k
Rrstb14 rstb_src rstb14 1k
Rrstb15 rstb_src rstb15 1k
Vfbh fbh_src 0 {vdd}
Rfbh fbh_src fbh 1k
Vfbbh fbbh_src 0 0
Rfbbh fbbh_src fbbh 1k
Vhigh high_src 0 {vdd}
Rshsth high_src shsth 1k
Rshsbh high_src shsbh 1k
Rshrbh high_src shrbh 1k
Rshrtbh high_src shrtbh 1k
Vlow low_src 0 0
Rshstbh low_src shstbh 1k
Rshrth low_src shrth 1k

* PIXEL GATES
Vpd pd_src 0 {vt_mrd + 0.47 + gate}
Rpd0 pd_src pd0 1k
Rpd1 pd_src pd1 1k
Rpd2 pd_src pd2 1k
Rpd3 pd_src pd3 1k
Rpd4 pd_src pd4 1k
Rpd5 pd_src pd5 1k
Rpd6 pd_src pd6 1k
Rpd7 pd_src pd7 1k
Rpd8 pd_src pd8 1k
Rpd9 pd_src pd9 1k
Rpd10 pd_src pd10 1k
Rpd11 pd_src pd11 1k
Rpd12 pd_src pd12 1k
Rpd13 pd_src pd13 1k
Rpd14 pd_src pd14 1k
Rpd15 pd_src pd15 1k

* COLUMN WITH THE FOLLOWER LOOP BROKEN
* conveyor_open is the conveyor with its shunt gate moved from drive to drive_loop, both brought out.
XARRAY pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 rstb0 rstb1 rstb2 rstb3 rstb4 rstb5 rstb6 rstb7 rstb8 rstb9 rstb10 rstb11 rstb12 rstb13 rstb14 rstb15 selh0 selh1 selh2 selh3 selh4 selh5 selh6 selh7 selh8 selh9 selh10 selh11 selh12 selh13 selh14 selh15 x sns vrst 0 array
XCONV y x z irefc vdda 0 drive drive_loop conveyor_open
XAMP vref sns x ya fbh fbbh irefa vdda 0 amplifier
XSAMP z outr outs shrth shrtbh shrbh shsth shstbh shsbh vcm vdda 0 sampler
XCX x 0 cparasitic c=10f
XCY y 0 cparasitic c=5f
XCSNS sns 0 cparasitic c=5f
XCZ z 0 cparasitic c=10f

* OUTER LOOP AT DC ONLY
* The amplifier sets the operating point through the inductor, and the capacitor holds Y still
* from 1 Hz up, so the drain loop is open at every AC point.
Lclose ya y 1e12
Cclose y 0 1

* DOUBLE INJECTION
* The shunt gate is more than half of the capacitance on drive, a high-impedance node, so a voltage
* injection alone leaves that load out, and its ratio never falls below 1 here. Middlebrook's pair of
* runs (voltage, then current into drive) gives the loop gain with the load in place.
Vinj drive_loop drive dc 0 ac 1
Iinj 0 drive dc 0 ac 0

.include bench/lib/threshold.spice

.control
set wr_singlescale
set wr_vecnames

* OPERATING POINT
op
echo follower_x_v = $&v(x)
echo follower_y_v = $&v(y)
echo follower_drive_v = $&v(drive)

* VOLTAGE INJECTION
ac dec 40 1k 10g
let drive_re = real(v(drive))
let drive_im = imag(v(drive))
let loop_re = real(v(drive_loop))
let loop_im = imag(v(drive_loop))
wrdata follower_voltage.txt drive_re drive_im loop_re loop_im

* CURRENT INJECTION
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1k 10g
let source_re = real(i(vinj))
let source_im = imag(i(vinj))
wrdata follower_current.txt source_re source_im
.endc
.end
