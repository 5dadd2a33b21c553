rintrim enable: off state, turn-off time and wake time
.include cells/rintrim.spice
.include bench/safe_fixture.spice

* input held 10 mV below the trip, so a running macro holds out low and the off state shows as out high
vsweep inps step dc 0
vstep step 0 dc 0
.include bench/trip.spice

.control
alter vstep dc = -10m

* en low from 2 us to 22 us, 1 ns edges into the buffer
let supply = v(vdd)[0]
alter @venable[pwl] = [ 0 $&supply 2u $&supply 2.001u 0 22u 0 22.001u $&supply ]
tran 2n 30u 0 20n

* running and off current
meas tran running avg i(vdd) from=1u to=2u
meas tran off avg i(vdd) from=20u to=22u
meas tran pin_v avg v(ibias) from=20u to=22u
let running_ua = -running * 1e6
let off_ua = -off * 1e6
let off_percent = 100 * off / running
echo "idd_running_ua = $&running_ua"
echo "idd_off_ua = $&off_ua"
echo "off_percent = $&off_percent"
let pin_ua = v(benchref)[0] - pin_v * 1e-2
echo "ibias_v = $&pin_v"
echo "ibias_ua = $&pin_ua"

* off state levels
meas tran out_v find v(out) at=21.9u
meas tran ready_v find v(ready) at=21.9u
let supply = v(vdd)[0]
let out_high = out_v gt 0.9 * supply
let ready_low = ready_v lt 0.1 * supply
echo "out_high = $&out_high"
echo "out_v = $&out_v"
echo "ready_low = $&ready_low"
echo "ready_v = $&ready_v"
meas tran vbn_v find v(xdut.vbn) at=21.9u
meas tran vbnc_v find v(xdut.vbnc) at=21.9u
meas tran vbp_v find v(xdut.vbp) at=21.9u
meas tran vbpc_v find v(xdut.vbpc) at=21.9u
meas tran idac_v find v(xdut.idac) at=21.9u
echo "vbn_v = $&vbn_v"
echo "vbnc_v = $&vbnc_v"
echo "vbp_v = $&vbp_v"
echo "vbpc_v = $&vbpc_v"
echo "idac_v = $&idac_v"

* en falling to out high, en rising to ready
meas tran off_time trig v(en) val=$half fall=1 targ v(out) val=$half rise=1
meas tran ready_time trig v(en) val=$half rise=1 targ v(ready) val=$half rise=last
let off_ns = off_time * 1e9
let ready_us = ready_time * 1e6
echo "off_ns = $&off_ns"
echo "ready_us = $&ready_us"

* en rising to the first correct decision, the last crossing of 10 % of vdd before the run ends 8 us later
* Out still above that level at the end leaves wake_us unprinted, and so does a last crossing before en rose.
let limit = 0.1 * v(vdd)[0]
let wake_time = -1
meas tran wake_time trig v(en) val=$half rise=1 targ v(out) val=$&limit cross=last
meas tran out_end find v(out) at=30u
echo "out_end_v = $&out_end"
if out_end < limit and wake_time > 0
  let wake_us = wake_time * 1e6
  echo "wake_us = $&wake_us"
end
.endc
.end
