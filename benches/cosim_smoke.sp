Sequencer d_cosim harness smoke test

.include sequencer_io.spice

Vvdd vdd 0 {vdd}

* clock and controls, 2 ns edges through 50 ohm
Vclk clk_source 0 PULSE(0 {vdd} 50n 2n 2n 48n 100n)
Rclk clk_source clk 50
Vrst_n rst_n_source 0 PWL(0 0 300n 0 302n {vdd})
Rrst_n rst_n_source rst_n 50
Vstart start_source 0 PWL(0 0 520n 0 522n {vdd} 620n {vdd} 622n 0 6420n 0 6422n {vdd} 6520n {vdd} 6522n 0
+ 11320n 0 11322n {vdd} 11420n {vdd} 11422n 0 11520n 0 11522n {vdd} 11620n {vdd} 11622n 0)
Rstart start_source start 50
Vrewrite rewrite_source 0 PWL(0 0 11500n 0 11502n {vdd} 11700n {vdd} 11702n 0)
Rrewrite rewrite_source rewrite 50
Verase erase_source 0 0
Rerase erase_source erase 50

* cell 6, then cell 1 at 6.3 us, then cell 6 again at 11.2 us
Va0 a0_source 0 PWL(0 0 6300n 0 6302n {vdd} 11200n {vdd} 11202n 0)
Ra0 a0_source a0 50
Va1 a1_source 0 PWL(0 {vdd} 6300n {vdd} 6302n 0 11200n 0 11202n {vdd})
Ra1 a1_source a1 50
Va2 a2_source 0 PWL(0 {vdd} 6300n {vdd} 6302n 0 11200n 0 11202n {vdd})
Ra2 a2_source a2 50

* The comparator pulses are 30 ns wide and fall between clock edges, so only
* the latched level can be caught. They come 1.05 us after the first arm and
* 50 ns after the second.
Vcomp comp 0 PWL(0 0 3800n 0 3801n {vdd} 3830n {vdd} 3831n 0 8700n 0 8701n {vdd} 8730n {vdd} 8731n 0)

* stop latch model, set by comp and cleared while inj_en is low
Alatch_in [comp inj_en] [comp_d inj_en_d] bench_in
Aset [comp_d stopped_d] set_d bench_or
Ahold [set_d inj_en_d] stopped_d bench_and
Alatch_out [stopped_d] [stopped_source] bench_out
Rstopped stopped_source stopped 1k
.model bench_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model bench_or d_or rise_delay=1n fall_delay=1n
.model bench_and d_and rise_delay=1n fall_delay=1n
.model bench_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

Xsequencer clk rst_n start a0 a1 a2 rewrite erase stopped pd sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 inj_en busy done
+ at_target timeout refused vdd 0 sequencer_io

* next-stage loads
Cpd pd 0 200f
Csel0 sel0 0 200f
Csel1 sel1 0 200f
Csel2 sel2 0 200f
Csel3 sel3 0 200f
Csel4 sel4 0 200f
Csel5 sel5 0 200f
Csel6 sel6 0 200f
Csel7 sel7 0 200f
Cinj_en inj_en 0 200f
Cbusy busy 0 20f
Cdone done 0 20f
Cat_target at_target 0 20f
Ctimeout timeout 0 20f
Crefused refused 0 20f

.tran 2n 12u
.save v(clk) v(start) v(stopped) v(pd) v(inj_en) v(busy) v(done) v(at_target) v(timeout) v(refused)
+ v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7)

* first write, ended 1.05 us after arm
.meas tran start_a when v(start)={0.5*vdd} rise=1
.meas tran pd_fall_a when v(pd)={0.5*vdd} fall=1
.meas tran clock_arm_a when v(clk)={0.5*vdd} rise=28
.meas tran arm_a when v(inj_en)={0.5*vdd} rise=1
.meas tran stopped_a when v(stopped)={0.5*vdd} rise=1
.meas tran off_a when v(inj_en)={0.5*vdd} fall=1
.meas tran pd_rise_a when v(pd)={0.5*vdd} rise=1 td=1u
.meas tran arm_delay_us param='(arm_a - start_a)*1e6'
.meas tran wake_wait_us param='(arm_a - pd_fall_a)*1e6'
.meas tran clock_to_inj_en_ns param='(arm_a - clock_arm_a)*1e9'
.meas tran stop_to_inj_off_ns param='(off_a - stopped_a)*1e9'
.meas tran inject_cycles param='(off_a - arm_a)/100n'
.meas tran pd_after_us param='(pd_rise_a - off_a)*1e6'
.meas tran pd_start find v(pd) at=1n
.meas tran sel6_a find v(sel6) at=1.5u
.meas tran busy_a find v(busy) at=1.5u
.meas tran done_a find v(done) at=6.2u
.meas tran at_target_a find v(at_target) at=6.2u
.meas tran busy_after_a find v(busy) at=6.2u
.meas tran pd_start_level param='pd_start/vdd'
.meas tran sel6_level param='sel6_a/vdd'
.meas tran busy_level param='busy_a/vdd'
.meas tran done_level param='done_a/vdd'
.meas tran at_target_level param='at_target_a/vdd'
.meas tran busy_after_level param='busy_after_a/vdd'

* second write, at target when armed
.meas tran arm_b when v(inj_en)={0.5*vdd} rise=2
.meas tran off_b when v(inj_en)={0.5*vdd} fall=2
.meas tran sel1_b find v(sel1) at=7.5u
.meas tran done_b find v(done) at=11.15u
.meas tran at_target_b find v(at_target) at=11.15u
.meas tran early_inject_cycles param='(off_b - arm_b)/100n'
.meas tran sel1_level param='sel1_b/vdd'
.meas tran early_done_level param='done_b/vdd'
.meas tran early_at_target_level param='at_target_b/vdd'

* repeat of cell 6 refused, then taken with rewrite
.meas tran refused_c find v(refused) at=11.5u
.meas tran pd_min_c min v(pd) from=11.3u to=11.5u
.meas tran pd_d find v(pd) at=11.9u
.meas tran refused_d find v(refused) at=11.9u
.meas tran refused_level param='refused_c/vdd'
.meas tran refused_pd_min_level param='pd_min_c/vdd'
.meas tran rewrite_pd_level param='pd_d/vdd'
.meas tran rewrite_refused_level param='refused_d/vdd'

* outputs that must stay low through the run
.meas tran unused_sel_max max par('max(max(v(sel0), v(sel2)), max(max(v(sel3), v(sel4)), max(v(sel5), v(sel7))))') from=0 to=12u
.meas tran timeout_max max v(timeout) from=0 to=12u
.meas tran unused_sel_max_level param='unused_sel_max/vdd'
.meas tran timeout_max_level param='timeout_max/vdd'

.end
