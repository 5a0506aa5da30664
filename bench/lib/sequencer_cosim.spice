* SEQUENCER IN D_COSIM
* 20 MHz clock, rst_n released at 1.5 us, drain feedback on. The deck drives start, row_high, op1
* and op (op[1] and op[0]). Only rows 0 and 15 are read, so one node drives all four row bits.
Vclk clk 0 pulse(0 1.2 0 1n 1n 24n 50n)
Vrstn rstn 0 pwl(0 0 1.5u 0 1.501u 1.2)
Vfbmode fbmode 0 1.2

.model logic_in adc_bridge(in_low=0.5 in_high=0.7)
.model logic_out dac_bridge(out_low=0 out_high={vddl} t_rise=1n t_fall=1n)
.model sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"]

* d_cosim maps the nodes onto the module's ports in order, each port's most significant bit first.
Ain [fbmode op1 op row_high row_high row_high row_high start rstn clk]
+ [d_fbmode d_op1 d_op d_row3 d_row2 d_row1 d_row0 d_start d_rstn d_clk] logic_in
Aseq [d_fbmode d_op1 d_op d_row3 d_row2 d_row1 d_row0 d_start d_rstn d_clk]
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
