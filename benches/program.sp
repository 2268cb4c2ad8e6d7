alyinject program bench: cell 2 to 0.9 V, cell 5 to 1.2 V, then both read

.include macro.spice
.include references.spice

* Control-gate read level, 1 mV up at the end to show the read sensitivity
Vcg_read vcg_read_source 0 PWL(0 1.5 98u 1.5 98.1u 1.501)
Rcg_read vcg_read_source vcg_read 100
.include sequencer_io.spice

* Supplies, the macro's own through an ammeter
Vvdd vdd 0 {vdd}
Vdut vdd vdd_dut 0
Vvneg vneg 0 {vneg}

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

* Cell 2 (010), then cell 5 (101) from 52 us. Each write has about 40 us from
* its preset to the next event, 1.3 times the 30.5 us that 40 mV takes at the
* slowest ramp (1.31 V/ms, ss_cold).
Va0 a0_source 0 PWL(0 0 52000n 0 52002n {vdd})
Ra0 a0_source a0 50
Va1 a1_source 0 PWL(0 {vdd} 52000n {vdd} 52002n 0)
Ra1 a1_source a1 50
Va2 a2_source 0 PWL(0 0 52000n 0 52002n {vdd})
Ra2 a2_source a2 50

Xdut vdd_dut 0 vneg vtarg vcg_read vread iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7
+ qmon0 qmon1 qmon2 qmon3 qmon4 qmon5 qmon6 qmon7 pd sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 inj_en stopped alyinject
Xsequencer clk rst_n start a0 a1 a2 rewrite stopped pd sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 inj_en busy done
+ at_target timeout refused vdd 0 sequencer_io

* Wire to the sequencer, and its status loads
Cstopped stopped 0 20f
Cbusy busy 0 20f
Cdone done 0 20f
Cat_target at_target 0 20f
Ctimeout timeout 0 20f
Crefused refused 0 20f

.control
set wr_singlescale
set wr_vecnames
save v(xdut.cgbus) v(vtarg) v(stopped) v(inj_en) v(sel2) v(sel5) v(qmon2) v(qmon5) v(done) v(at_target) v(timeout)
+ i(vdut) i(vvneg) i(viout2) i(viout5) v(vdd) v(vcg_read) v(xdut.xcolumn.xcell2.fg) v(xdut.xcolumn.xcell5.fg)

* Starting charge: a guess well below target, so that no corner trips at arm
alter n.xdut.xcolumn.xcell2.ninj vstore = -1.30
alter n.xdut.xcolumn.xcell5.ninj vstore = -1.60

* Each write is armed at 2.75 us and 54.75 us. 0.6 us later the bench presets
* the cell's charge so that V_cg sits 40 mV below target at injection bias:
* it reads the gate voltage that the loop holds, and lowers the retention
* resistance for 1 us so that the stored charge moves to that value.
stop when time > 3.35u
tran 50n 100u
let gate = v(xdut.xcolumn.xcell2.fg)
let store = gate[length(gate) - 1] - (0.9 - 0.040)
alter n.xdut.xcolumn.xcell2.ninj vstore = $&store
alter n.xdut.xcolumn.xcell2.ninj rleak = 3e5
delete all
stop when time > 4.35u
resume
alter n.xdut.xcolumn.xcell2.ninj rleak = 1e15
delete all
stop when time > 55.35u
resume
let gate = v(xdut.xcolumn.xcell5.fg)
let store = gate[length(gate) - 1] - (1.2 - 0.040)
alter n.xdut.xcolumn.xcell5.ninj vstore = $&store
alter n.xdut.xcolumn.xcell5.ninj rleak = 3e5
delete all
stop when time > 56.35u
resume
alter n.xdut.xcolumn.xcell5.ninj rleak = 1e15
delete all
resume

let cgbus = v(xdut.cgbus)
let supply_current = abs(i(vdut)) + abs(i(vvneg))
let iout2 = i(viout2)
let iout5 = i(viout5)
wrdata program_waves.txt cgbus vtarg vcg_read stopped inj_en sel2 sel5 qmon2 qmon5 done at_target timeout supply_current iout2 iout5 vdd
.endc

.end
