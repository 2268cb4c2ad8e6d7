ota_ac: OTA open loop into 2 pF at the programming input common mode

* The OTA alone. Its bias current and vsref come from bench sources that stand
* in for the bias block's outputs. The DC path from out to inn holds out near
* 1.05 V, with its corner far below the sweep, so the sweep reads the
* open-loop gain from inp.

.include ../spice/ota.spice

xdut inp inn out ibias pd vdd 0 ota

vdd vdd 0 {vdd}
vpd pd 0 0

* ibias sink, the low end of the bias block's output
* The bias block gives 7.4 uA at ss_cold and 10 uA at tt from two 4/4 NMOS
* units, whose output resistance is about 3 Mohm.
iib ibias 0 7u
rib ibias 0 3meg

* vsref through the divider's source resistance
* The divider measures about 92 kohm from vsref at every corner.
vsref sref 0 0.45
rsref sref cm 92k
vinp inp cm dc 0 ac 1

* DC-only feedback to inn
efb fb 0 vol='v(cm) + v(out) - 1.05'
rfb fb inn 1meg
cfb inn 0 1

cl out 0 2p

.control
op
let supply_ua = -i(vdd)*1e6
let out_dc_v = v(out)
print supply_ua
print out_dc_v
ac dec 40 1 10g
let gdb = vdb(out)
let npts = length(gdb)
let dc_gain_db = gdb[0]
print dc_gain_db
if gdb[0] > 0 and gdb[npts-1] < 0
  meas ac ugb_hz when vdb(out)=0 fall=1
  meas ac ph_ugb find vp(out) when vdb(out)=0 fall=1
  let ugb_mhz = ugb_hz/1e6
  let phase_margin_deg = 180 + ph_ugb*180/pi
  print ugb_mhz
  print phase_margin_deg
else
  echo "ERROR: ota_ac: the open-loop gain never crosses 0 dB between 1 Hz and 10 GHz"
end
.endc
.end
