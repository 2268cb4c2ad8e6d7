alyinject read_curve: read current of a 0.9 V and a 1.2 V cell against vcg_read

.include macro.spice
.include references.spice
.include overlay.spice

* Supplies
Vvdd vdd 0 {vdd}
Vvneg vneg 0 {vneg}
Vvtun vtun_source 0 0
Rvtun vtun_source vtun 100

* Writes: cell 2 selected from 1 us to 7 us, cell 5 from 9 us to 15 us, each
* armed 2.2 us after pd falls and disarmed 10 ns after its preset ends
Vpd pd_source 0 PWL(0 {vdd} 1u {vdd} 1.002u 0 7u 0 7.002u {vdd} 9u {vdd} 9.002u 0 15u 0 15.002u {vdd})
Rpd pd_source pd 1k
Vsel2 sel2_source 0 PWL(0 0 1u 0 1.002u {vdd} 7u {vdd} 7.002u 0)
Rsel2 sel2_source sel2 1k
Vsel5 sel5_source 0 PWL(0 0 9u 0 9.002u {vdd} 15u {vdd} 15.002u 0)
Rsel5 sel5_source sel5 1k
Vinj_en inj_en_source 0 PWL(0 0 3.2u 0 3.202u {vdd} 4.81u {vdd} 4.812u 0 11.2u 0 11.202u {vdd} 12.81u {vdd} 12.812u 0)
Rinj_en inj_en_source inj_en 1k
Rsel0 sel0 0 1k
Rsel1 sel1 0 1k
Rsel3 sel3 0 1k
Rsel4 sel4 0 1k
Rsel6 sel6 0 1k
Rsel7 sel7 0 1k

* vtarg is held 30 mV above each target. The preset brings V_cg to the target,
* where the comparator would trip and park the drain part way through it, so
* the write is ended by inj_en alone.
Vtarg vtarg_source 0 PWL(0 0.93 8u 0.93 8.002u 1.23)
Rtarg vtarg_source vtarg 1k

* Read level: 1.5 V through the writes and a static read, then down to 1.30 V
* and a sweep to 1.55 V. The sweep takes 1 ms because the read pFET's gate
* capacitance to iout (about 0.26 fF) carries C dV/dt into the read. A 20 us
* sweep would add 3 pA, a third of the 0.9 V cell's read at 1.5 V, and 1 ms
* adds 0.07 pA (0.6 % at tt, 2 % at ss_cold).
Vcg_read vcg_read_source 0 PWL(0 1.5 18u 1.5 19u 1.3 20u 1.3 1020u 1.55)
Rcg_read vcg_read_source vcg_read 100

Xdut vdd 0 vneg vtun vtarg vcg_read vread iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7
+ pd sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 inj_en stopped alyinject

* The stop path's well junctions, which Magic does not extract, beside the macro
Xstop_wells vdd 0 vneg level_shifter_wells
Xdrain_wells vdd 0 vneg drain_switch_wells
Cstopped stopped 0 20f

.control
save v(vcg_read) i(viout2) i(viout5) v(stopped) v(xdut.cgbus) v(xdut.xcolumn.xcell2_fg) v(xdut.xcolumn.xcell5_fg)

* Starting charge well below target, as in the program bench
alter ncharge2 vstore = -1.30
alter ncharge5 vstore = -1.60

* Each preset pins V(fg, cg) through 300 kohm for 1 us so that V_cg sits at
* the target itself at injection bias, and inj_en falls 10 ns later. The cell
* then holds the charge of a write that stopped exactly at target. The
* injection during the preset is not subtracted, because the 300 kohm path
* holds the charge against it and leaves only I_inj x 300 kohm (0.24 mV at
* 0.8 nA), with 0.02 mV more before the disarm. write_09_mv and write_12_mv
* give V_cg at the disarm.
.include retention_hold.spice
tran 50n 1020u
.include retention_release.spice
stop when time > 3.8u
resume
let gate = v(xdut.xcolumn.xcell2_fg)
let store = gate[length(gate) - 1] - 0.9
alter ncharge2 vstore = $&store
alter ncharge2 rleak = 3e5
delete all
stop when time > 4.8u
resume
alter ncharge2 rleak = 1e15
delete all

stop when time > 11.8u
resume
let gate = v(xdut.xcolumn.xcell5_fg)
let store = gate[length(gate) - 1] - 1.2
alter ncharge5 vstore = $&store
alter ncharge5 rleak = 3e5
delete all
stop when time > 12.8u
resume
alter ncharge5 rleak = 1e15
delete all
resume

* Sentinels, so that a failed measure can't pass with an old value
let cgbus_09 = -1
let cgbus_12 = -1
let stopped_09 = -1
let stopped_12 = -1
let static_09 = -1
let static_12 = -1
let low_09 = -1
let mid_09 = -1
let high_09 = -1
let low_12 = -1
let mid_12 = -1
let high_12 = -1

* Writes
meas tran cgbus_09 find v(xdut.cgbus) at = 4.805u
meas tran cgbus_12 find v(xdut.cgbus) at = 12.805u
meas tran stopped_09 max v(stopped) from = 3.3u to = 4.81u
meas tran stopped_12 max v(stopped) from = 11.3u to = 12.81u
if stopped_09 < -0.5 or stopped_12 < -0.5 or stopped_09 > 0.5 or stopped_12 > 0.5
  echo "read_curve: the stop latch set during a write, so the preset did not run at injection bias"
  quit 1
end
if cgbus_09 < 0 or cgbus_12 < 0
  echo "read_curve: cgbus was not found at the end of a write"
  quit 1
end
let write_09_mv = 1e3 * (cgbus_09 - 0.9)
let write_12_mv = 1e3 * (cgbus_12 - 1.2)

* Static read at 1.5 V, asleep
meas tran static_09 avg i(viout2) from = 17u to = 18u
meas tran static_12 avg i(viout5) from = 17u to = 18u

* Sweep, 1 mV either side of 1.5 V
meas tran low_09 find i(viout2) when v(vcg_read) = 1.499 from = 20u
meas tran mid_09 find i(viout2) when v(vcg_read) = 1.5 from = 20u
meas tran high_09 find i(viout2) when v(vcg_read) = 1.501 from = 20u
meas tran low_12 find i(viout5) when v(vcg_read) = 1.499 from = 20u
meas tran mid_12 find i(viout5) when v(vcg_read) = 1.5 from = 20u
meas tran high_12 find i(viout5) when v(vcg_read) = 1.501 from = 20u
if static_09 <= 0 or static_12 <= 0 or low_09 <= 0 or mid_09 <= 0 or high_09 <= 0 or low_12 <= 0 or mid_12 <= 0 or high_12 <= 0
  echo "read_curve: a read current at 1.5 V was not found or is not positive"
  quit 1
end

let read_09_na = 1e9 * mid_09
let read_12_na = 1e9 * mid_12
let slope_09_pct_per_mv = 50 * ln(high_09 / low_09)
let slope_12_pct_per_mv = 50 * ln(high_12 / low_12)
let static_read_09_na = 1e9 * static_09
let static_read_12_na = 1e9 * static_12
print write_09_mv write_12_mv
print read_09_na read_12_na slope_09_pct_per_mv slope_12_pct_per_mv
print static_read_09_na static_read_12_na

* The sweep alone, on its own time scale
let sweep_first = length(time) - floor(mean(time ge 20u) * length(time) + 0.5)
let last = length(time) - 1
let sweep_time = time[sweep_first, last]
let sweep_vcg = v(vcg_read)[sweep_first, last]
let sweep_iout2 = i(viout2)[sweep_first, last]
let sweep_iout5 = i(viout5)[sweep_first, last]
setplot new
let time = tran1.sweep_time
setscale time
let vcg_read = tran1.sweep_vcg
let iout2 = tran1.sweep_iout2
let iout5 = tran1.sweep_iout5
set wr_singlescale
set wr_vecnames
wrdata read_curve.txt vcg_read iout2 iout5
.endc

.end
