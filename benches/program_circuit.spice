* Program bench circuit: the macro, its sequencer and the host
.include macro.spice
.include references.spice
.include overlay.spice

* Control-gate read level, 1 mV up at the end to show the read sensitivity
Vcg_read vcg_read_source 0 PWL(0 1.5 98u 1.5 98.1u 1.501)
Rcg_read vcg_read_source vcg_read 100
.include sequencer_io.spice

* Supplies, the macro's own through an ammeter
Vvdd vdd 0 {vdd}
Vdut vdd vdd_dut 0
Vvneg vneg 0 {vneg}

* Tunnelling pin, at 0 V while writing
Vvtun vtun_source 0 0
Rvtun vtun_source vtun 100

* Target, stepping to 1.2 V between the writes
Vtarg vtarg_source 0 PWL(0 0.9 51u 0.9 52u 1.2)
Rtarg vtarg_source vtarg 1k

* 10 MHz clock and the host's controls, 2 ns edges through 50 ohm
Vclk clk_source 0 PULSE(0 {vdd} 50n 2n 2n 48n 100n)
Rclk clk_source clk 50
Vrst_n rst_n_source 0 PWL(0 0 300n 0 302n {vdd})
Rrst_n rst_n_source rst_n 50
Vstart start_source 0 PWL(0 0 520n 0 522n {vdd} 620n {vdd} 622n 0 52520n 0 52522n {vdd} 52620n {vdd} 52622n 0)
Rstart start_source start 50
Vrewrite rewrite 0 0
Verase erase 0 0

* Cell 2 (010), then cell 5 (101) from 52 us. Each write has about 40 us from
* its preset to the next event, 1.3 times the 30.5 us that 40 mV takes at the
* slowest ramp (1.31 V/ms, ss_cold).
Va0 a0_source 0 PWL(0 0 52000n 0 52002n {vdd})
Ra0 a0_source a0 50
Va1 a1_source 0 PWL(0 {vdd} 52000n {vdd} 52002n 0)
Ra1 a1_source a1 50
Va2 a2_source 0 PWL(0 0 52000n 0 52002n {vdd})
Ra2 a2_source a2 50

Xdut vdd_dut 0 vneg vtun vtarg vcg_read vread iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7
+ pd sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 inj_en stopped alyinject

* The stop path's well junctions, which Magic does not extract, beside the macro
Xstop_wells vdd_dut 0 vneg level_shifter_wells
Xdrain_wells vdd_dut 0 vneg drain_switch_wells
Xsequencer clk rst_n start a0 a1 a2 rewrite erase stopped pd sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 inj_en busy done
+ at_target timeout refused vdd 0 sequencer_io

* Wire to the sequencer, and its status loads
Cstopped stopped 0 20f
Cbusy busy 0 20f
Cdone done 0 20f
Cat_target at_target 0 20f
Ctimeout timeout 0 20f
Crefused refused 0 20f

