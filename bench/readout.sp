Readout: whole column under the sequencer, rows 0 and 15 reset, exposed alike and read
.include spice/pixel_switches.spice
.include spice/level_shifter.spice
.include spice/conveyor.spice
.include spice/amplifier.spice
.include spice/sampler.spice
.include spice/pixel.spice
.include spice/array.spice
.include spice/column.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* POWER-UP
* Both supplies, the references and the reference currents rise from zero in 1 us.
Vdda vdda 0 pwl(0 0 1u {vdd})
Vddl vddl 0 pwl(0 0 1u {vddl})
Vvref vref_src 0 pwl(0 0 1u 0.4)
Rvref vref_src vref 1k
Bvrst vrst_src 0 V = (v(threshold) + 1.47)*min(1, time/1u)
Rvrst vrst_src vrst 1k
Vvcm vcm_src 0 pwl(0 0 1u 0.6)
Rvcm vcm_src vcm 1k
Birefc vdda irefc I = 5u*(temper + 273.15)/300.15*min(1, time/1u)
Birefa vdda irefa I = 5u*(temper + 273.15)/300.15*min(1, time/1u)

* THRESHOLD SERVO
* d_cosim's simulator runs one analysis a load, so this deck cannot sweep the replica before its
* transient as the other benches do. A servo instead holds the replica at 63 nA and 50 mV drain,
* which is its current at the maximum-gm threshold at tt. At the other corners this places VRST
* up to 55 mV from the window top that the maximum-gm threshold gives.
Vrepd repd 0 0.05
Xrep repd threshold 0 0 sg13_hv_nmos w=1.2u l=8u
Bservo 0 threshold I = 3*(63n + i(vrepd))
Cservo threshold 0 1p
Rservo threshold 0 1g
.nodeset v(threshold)=0.7

* SEQUENCER COMMANDS
* 20 MHz clock. Row 0 is reset at 2.05 us and read at 8.15 us, row 15 exactly 5.4 us later in both,
* so both rows integrate the same light and the same dark current. Each start covers one rising
* clock edge.
Vclk clk 0 pulse(0 1.2 0 1n 1n 24n 50n)
Vrstn rstn 0 pwl(0 0 1.5u 0 1.501u 1.2)
Vstart start 0 pwl(0 0 2.01u 0 2.011u 1.2 2.06u 1.2 2.061u 0 7.41u 0 7.411u 1.2 7.46u 1.2 7.461u 0
+ 8.11u 0 8.111u 1.2 8.16u 1.2 8.161u 0 13.51u 0 13.511u 1.2 13.56u 1.2 13.561u 0)
Vrow row_high 0 pwl(0 0 7.3u 0 7.301u 1.2 8u 1.2 8.001u 0 13.4u 0 13.401u 1.2)
Vop op 0 pwl(0 1.2 8u 1.2 8.001u 0)
Vfbmode fbmode 0 1.2

.model logic_in adc_bridge(in_low=0.5 in_high=0.7)
.model logic_out dac_bridge(out_low=0 out_high={vddl} t_rise=1n t_fall=1n)
.model sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"]

* d_cosim maps the nodes onto the module's ports in order, each port's most significant bit first.
Ain [fbmode op row_high row_high row_high row_high start rstn clk]
+ [d_fbmode d_op d_row3 d_row2 d_row1 d_row0 d_start d_rstn d_clk] logic_in
Aseq [d_fbmode d_op d_row3 d_row2 d_row1 d_row0 d_start d_rstn d_clk]
+ [d_rst15 d_rst14 d_rst13 d_rst12 d_rst11 d_rst10 d_rst9 d_rst8 d_rst7 d_rst6 d_rst5 d_rst4 d_rst3 d_rst2 d_rst1 d_rst0 d_sel15 d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_busy d_shrt d_shrb d_shst d_shsb d_fb] sequencer_model
Aout [d_rst15 d_rst14 d_rst13 d_rst12 d_rst11 d_rst10 d_rst9 d_rst8 d_rst7 d_rst6 d_rst5 d_rst4 d_rst3 d_rst2 d_rst1 d_rst0 d_sel15 d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_busy d_shrt d_shrb d_shst d_shsb d_fb]
+ [q_rst15 q_rst14 q_rst13 q_rst12 q_rst11 q_rst10 q_rst9 q_rst8 q_rst7 q_rst6 q_rst5 q_rst4 q_rst3 q_rst2 q_rst1 q_rst0 q_sel15 q_sel14 q_sel13 q_sel12 q_sel11 q_sel10 q_sel9 q_sel8 q_sel7 q_sel6 q_sel5 q_sel4 q_sel3 q_sel2 q_sel1 q_sel0 q_busy q_shrt q_shrb q_shst q_shsb q_fb] logic_out

* STANDARD-CELL DRIVERS
* The bridges are ideal, so each sequencer output reaches the column through a kit buffer on VDDL.
Xbuf_shrt shrt q_shrt vddl 0 sg13g2_buf_1
Xbuf_shrb shrb q_shrb vddl 0 sg13g2_buf_1
Xbuf_shst shst q_shst vddl 0 sg13g2_buf_1
Xbuf_shsb shsb q_shsb vddl 0 sg13g2_buf_1
Xbuf_fb fb q_fb vddl 0 sg13g2_buf_1
Xbuf_rst15 rst15 q_rst15 vddl 0 sg13g2_buf_1
Xbuf_rst14 rst14 q_rst14 vddl 0 sg13g2_buf_1
Xbuf_rst13 rst13 q_rst13 vddl 0 sg13g2_buf_1
Xbuf_rst12 rst12 q_rst12 vddl 0 sg13g2_buf_1
Xbuf_rst11 rst11 q_rst11 vddl 0 sg13g2_buf_1
Xbuf_rst10 rst10 q_rst10 vddl 0 sg13g2_buf_1
Xbuf_rst9 rst9 q_rst9 vddl 0 sg13g2_buf_1
Xbuf_rst8 rst8 q_rst8 vddl 0 sg13g2_buf_1
Xbuf_rst7 rst7 q_rst7 vddl 0 sg13g2_buf_1
Xbuf_rst6 rst6 q_rst6 vddl 0 sg13g2_buf_1
Xbuf_rst5 rst5 q_rst5 vddl 0 sg13g2_buf_1
Xbuf_rst4 rst4 q_rst4 vddl 0 sg13g2_buf_1
Xbuf_rst3 rst3 q_rst3 vddl 0 sg13g2_buf_1
Xbuf_rst2 rst2 q_rst2 vddl 0 sg13g2_buf_1
Xbuf_rst1 rst1 q_rst1 vddl 0 sg13g2_buf_1
Xbuf_rst0 rst0 q_rst0 vddl 0 sg13g2_buf_1
Xbuf_sel15 sel15 q_sel15 vddl 0 sg13g2_buf_1
Xbuf_sel14 sel14 q_sel14 vddl 0 sg13g2_buf_1
Xbuf_sel13 sel13 q_sel13 vddl 0 sg13g2_buf_1
Xbuf_sel12 sel12 q_sel12 vddl 0 sg13g2_buf_1
Xbuf_sel11 sel11 q_sel11 vddl 0 sg13g2_buf_1
Xbuf_sel10 sel10 q_sel10 vddl 0 sg13g2_buf_1
Xbuf_sel9 sel9 q_sel9 vddl 0 sg13g2_buf_1
Xbuf_sel8 sel8 q_sel8 vddl 0 sg13g2_buf_1
Xbuf_sel7 sel7 q_sel7 vddl 0 sg13g2_buf_1
Xbuf_sel6 sel6 q_sel6 vddl 0 sg13g2_buf_1
Xbuf_sel5 sel5 q_sel5 vddl 0 sg13g2_buf_1
Xbuf_sel4 sel4 q_sel4 vddl 0 sg13g2_buf_1
Xbuf_sel3 sel3 q_sel3 vddl 0 sg13g2_buf_1
Xbuf_sel2 sel2 q_sel2 vddl 0 sg13g2_buf_1
Xbuf_sel1 sel1 q_sel1 vddl 0 sg13g2_buf_1
Xbuf_sel0 sel0 q_sel0 vddl 0 sg13g2_buf_1

* PHOTODIODES
* A kit n+/p-sub diode of about 20 fF on every pixel gate. Its model leaks about 0.15 nA at 1.8 V,
* far more than a photodiode's dark current, which is why both rows keep the same timing. Rows 0
* and 15 get the same 40 nA for 1 us, 0.7 us after their resets.
XPD0 0 pd0 dantenna l=5.5u w=5.5u
XPD1 0 pd1 dantenna l=5.5u w=5.5u
XPD2 0 pd2 dantenna l=5.5u w=5.5u
XPD3 0 pd3 dantenna l=5.5u w=5.5u
XPD4 0 pd4 dantenna l=5.5u w=5.5u
XPD5 0 pd5 dantenna l=5.5u w=5.5u
XPD6 0 pd6 dantenna l=5.5u w=5.5u
XPD7 0 pd7 dantenna l=5.5u w=5.5u
XPD8 0 pd8 dantenna l=5.5u w=5.5u
XPD9 0 pd9 dantenna l=5.5u w=5.5u
XPD10 0 pd10 dantenna l=5.5u w=5.5u
XPD11 0 pd11 dantenna l=5.5u w=5.5u
XPD12 0 pd12 dantenna l=5.5u w=5.5u
XPD13 0 pd13 dantenna l=5.5u w=5.5u
XPD14 0 pd14 dantenna l=5.5u w=5.5u
XPD15 0 pd15 dantenna l=5.5u w=5.5u
Iph0 pd0 0 pwl(0 0 2.8u 0 2.801u 40n 3.8u 40n 3.801u 0)
Iph15 pd15 0 pwl(0 0 8.2u 0 8.201u 40n 9.2u 40n 9.201u 0)

* COLUMN UNDER TEST
.include bench/lib/column_instance.spice
XLOADR outr 0 cap_cmim w=11.5u l=11.5u
XLOADS outs 0 cap_cmim w=11.5u l=11.5u

.param line_hold=1 line_scale=1
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
* LINE HOLD
* The deck cannot reload (see the threshold servo), so the line segments are lifted to their
* nominal 250 ohm by alter where the kit's wire would be lighter.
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

* READ
tran 2n 18.9u 0 10n
meas tran vrst_v find v(vrst) at=2u
meas tran outr_row0 find v(outr) at=13.45u
meas tran outs_row0 find v(outs) at=13.45u
meas tran outr_row15 find v(outr) at=18.85u
meas tran outs_row15 find v(outs) at=18.85u
let cds0 = outr_row0 - outs_row0
let cds15 = outr_row15 - outs_row15
set cds0 = "$&cds0"
set cds15 = "$&cds15"

* The planned CDS result is 40 fC on about 65 fF of gate node, 0.6 V, less about 0.1 V of select
* kick on the signal sample, times 0.83 V/V from the gate to the held outputs.
setplot new
let index = vector(2)
let row = vector(2)
let cds = vector(2)
let planned = vector(2)
let row[1] = 15
let cds[0] = $cds0
let cds[1] = $cds15
let planned[0] = 0.4
let planned[1] = 0.4
wrdata readout.txt row cds planned
.endc
.end
