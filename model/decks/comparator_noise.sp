model comparator_noise: input noise of the comparator at its trip point

* target, and the slow ramp's trip point less the target (offset_guess), come
* with each run
.include blocks.spice

Vota_inp ota_inp vsref 0
Cota_out ota_out 0 5p
Vsrcbus srcbus_source 0 0.45
Rsrcbus srcbus_source srcbus 1k
Vcomp comp stop_in 0
Xdrain drive drive_b drn vdd 0 vneg drain_switch
Xdrain_wells vdd 0 vneg drain_switch_wells
Cdrn drn 0 100f

* pd held low here, for a DC operating point
* The search moves cgbus through a separate offset source, because the
* control language keeps about six digits of a value
Vcgbus cgbus_base 0 {target}
Voffset cgbus_source cgbus_base 0 ac 1
Rcgbus cgbus_source cgbus 1k

.control
alter vpd pwl = [ 0 0 1 0 ]

* Trip point by halving a 4 mV bracket about the slow ramp's, each step one
* operating point. Values are kept as variables, because each op starts a new plot.
let bracket_low = offset_guess - 2m
let bracket_high = offset_guess + 2m
set low = "$&bracket_low"
set high = "$&bracket_high"
alter voffset dc = $low
op
let half_supply = v(vdd) / 2
set half = "$&half_supply"
let below_at_low = v(comp) lt $half
set low_ok = "$&below_at_low"
alter voffset dc = $high
op
let above_at_high = v(comp) gt $half
set high_ok = "$&above_at_high"
let bracket_ok = $low_ok * $high_ok
print bracket_ok
repeat 24
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter voffset dc = $middle
  op
  if v(comp) gt $half
    set high = "$middle"
  else
    set low = "$middle"
  end
end
let trip = ($low + $high) / 2
set trip = "$&trip"
alter voffset dc = $trip
op
let comp_at_trip = v(comp)
let trip_offset_mv = $trip * 1e3
print comp_at_trip trip_offset_mv

* Low-frequency gain to comp, then the output noise over the band
ac lin 1 100 100
let gain_dc = mag(v(comp))
print gain_dc
noise v(comp) voffset dec 10 $&noise_from 1g
print onoise_total
.endc
