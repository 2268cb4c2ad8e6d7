model comparator_ramp: trip point on a slow ramp, then the delay at two slopes

* target, slope_nominal and slope_fast (V/s) come with each run
.param start = -0.005
.param slope = 200

.include blocks.spice

* The OTA out of the loop, on its own load; srcbus at the loop's level
Vota_inp ota_inp vsref 0
Cota_out ota_out 0 5p
Vsrcbus srcbus_source 0 0.45
Rsrcbus srcbus_source srcbus 1k
Vcomp comp stop_in 0
Xdrain drive drive_b drn vdd 0 vneg drain_switch
Xdrain_wells vdd 0 vneg drain_switch_wells
Cdrn drn 0 100f

* cgbus ramps from 2 us, when the bias and comparator have woken
Vcgbus cgbus_source 0 PWL(0 {target + start} 2u {target + start} 102u {target + start + slope * 100u})
Rcgbus cgbus_source cgbus 1k

.control
save v(cgbus) v(vtarg) v(comp) v(vdd)

* Coarse ramp, 10 mV/us from 60 mV below, so that an offset of tens of mV is
* still found. Values that later runs need are kept as variables, because each
* run starts a new plot.
alterparam start = -0.06
alterparam slope = 1e4
reset
tran 2n 14u
let supply = v(vdd)
let half_supply = supply[0] / 2
set half = "$&half_supply"
let difference = v(cgbus) - v(vtarg)
meas tran coarse_rise_before find v(comp) at = 1.95u
if coarse_rise_before gt $half
  echo "comparator_ramp: comp is high before the ramp starts, so no trip point can be read"
  quit 1
end
meas tran coarse_rise when v(comp) = $half rise = 1 td = 2u
meas tran coarse_trip find difference at = $&coarse_rise

* Slow ramp, 0.2 V/ms from 5 mV below that: its own delay adds about 20 uV
let start_slow = coarse_trip - 0.005
alterparam start = $&start_slow
alterparam slope = 200
reset
tran 5n 52u
let difference = v(cgbus) - v(vtarg)
meas tran slow_rise_before find v(comp) at = 1.95u
if slow_rise_before gt $half
  echo "comparator_ramp: comp is high before the ramp starts, so no trip point can be read"
  quit 1
end
meas tran slow_rise when v(comp) = $half rise = 1 td = 2u
meas tran trip find difference at = $&slow_rise
set trip = "$&trip"
let offset_mv = trip * 1e3
print offset_mv

* Delays, from the crossing of that trip point to comp at vdd/2
let start_nominal = trip - 0.02
alterparam start = $&start_nominal
alterparam slope = $&slope_nominal
reset
let stop_nominal = 2.5u + 0.025 / slope_nominal
tran 1n $&stop_nominal
let difference = v(cgbus) - v(vtarg)
meas tran cross_nominal when difference = $trip rise = 1
meas tran rise_nominal_before find v(comp) at = 1.95u
if rise_nominal_before gt $half
  echo "comparator_ramp: comp is high before the ramp starts, so no trip point can be read"
  quit 1
end
meas tran rise_nominal when v(comp) = $half rise = 1 td = 2u
let delay_nominal_ns = (rise_nominal - cross_nominal) * 1e9
print delay_nominal_ns

alterparam slope = $&slope_fast
reset
let stop_fast = 2.5u + 0.025 / slope_fast
tran 1n $&stop_fast
let difference = v(cgbus) - v(vtarg)
meas tran cross_fast when difference = $trip rise = 1
meas tran rise_fast_before find v(comp) at = 1.95u
if rise_fast_before gt $half
  echo "comparator_ramp: comp is high before the ramp starts, so no trip point can be read"
  quit 1
end
meas tran rise_fast when v(comp) = $half rise = 1 td = 2u
let delay_fast_ns = (rise_fast - cross_fast) * 1e9
print delay_fast_ns
.endc
