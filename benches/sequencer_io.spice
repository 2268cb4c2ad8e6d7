* Sequencer RTL in d_cosim, with kit-device output drivers

* output driver for a few hundred fF
.subckt sequencer_io_driver in out vdd vss
* fanout of five into stage 2
XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 300 fF in about 1 ns at ss_cold
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sequencer_io_driver

.subckt sequencer_io clk rst_n start a0 a1 a2 rewrite erase stopped pd sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 inj_en busy done at_target timeout refused vdd vss

* A single threshold, because adc_bridge gives x between in_low and in_high, and
* Icarus takes 0 to x and x to 1 as two rising clock edges.
Ainputs [clk rst_n start a0 a1 a2 rewrite erase stopped] [clk_d rst_n_d start_d a0_d a1_d a2_d rewrite_d erase_d stopped_d] sequencer_io_in
.model sequencer_io_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.1n fall_delay=0.1n

* Element 0 of each vector is the leftmost bit of the cosim top's port. The
* delay stands in for the flops' clock to output.
Asequencer [clk_d rst_n_d start_d a0_d a1_d a2_d rewrite_d erase_d stopped_d] [pd_b_d sel0_d sel1_d sel2_d sel3_d sel4_d sel5_d sel6_d sel7_d inj_en_d busy_d done_d at_target_d timeout_d refused_d] sequencer_io_cosim
.model sequencer_io_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=1n

* pd comes out inverted and is turned back here, so it is high at the operating point.
Apd [pd_b_d] [pd_a] sequencer_io_out_inverted
Aoutputs [sel0_d sel1_d sel2_d sel3_d sel4_d sel5_d sel6_d sel7_d inj_en_d busy_d done_d at_target_d timeout_d refused_d] [sel0_a sel1_a sel2_a sel3_a sel4_a sel5_a sel6_a sel7_a inj_en_a busy_a done_a at_target_a timeout_a refused_a] sequencer_io_out
.model sequencer_io_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.2n t_fall=0.2n
.model sequencer_io_out_inverted dac_bridge out_low={vdd} out_high=0 out_undef={0.5*vdd} t_rise=0.2n t_fall=0.2n

* drivers
Xpd_out pd_a pd vdd vss sequencer_io_driver
Xsel0_out sel0_a sel0 vdd vss sequencer_io_driver
Xsel1_out sel1_a sel1 vdd vss sequencer_io_driver
Xsel2_out sel2_a sel2 vdd vss sequencer_io_driver
Xsel3_out sel3_a sel3 vdd vss sequencer_io_driver
Xsel4_out sel4_a sel4 vdd vss sequencer_io_driver
Xsel5_out sel5_a sel5 vdd vss sequencer_io_driver
Xsel6_out sel6_a sel6 vdd vss sequencer_io_driver
Xsel7_out sel7_a sel7 vdd vss sequencer_io_driver
Xinj_en_out inj_en_a inj_en vdd vss sequencer_io_driver
Xbusy_out busy_a busy vdd vss sequencer_io_driver
Xdone_out done_a done vdd vss sequencer_io_driver
Xat_target_out at_target_a at_target vdd vss sequencer_io_driver
Xtimeout_out timeout_a timeout vdd vss sequencer_io_driver
Xrefused_out refused_a refused vdd vss sequencer_io_driver

.ends sequencer_io
