rintrim without bench current: safe state, loss time and recovery time
.include cells/rintrim.spice
.include bench/safe_fixture.spice

* input held 10 mV below the trip, so a running macro holds out low and the safe state shows as out high
vsweep inps step dc 0
vstep step 0 dc 0
.include bench/trip.spice

.control
alter vstep dc = -10m

* no bench current from the start, only the 100 MOhm to the pin
alter vbenchon dc = 0
tran 2n 10u 0 20n
let supply = v(vdd)[0]
meas tran out_v find v(out) at=9.9u
meas tran ready_v find v(ready) at=9.9u
let out_high = out_v gt 0.9 * supply
let ready_low = ready_v lt 0.1 * supply
echo "out_high = $&out_high"
echo "out_v = $&out_v"
echo "ready_low = $&ready_low"
echo "ready_v = $&ready_v"
meas tran pin_v find v(ibias) at=9.9u
echo "ibias_v = $&pin_v"

* bench current removed at 2 us and restored at 12 us, 10 ns edges
alter vbenchon dc = 1
alter @vbenchscale[pwl] = [ 0 1 2u 1 2.01u 0 12u 0 12.01u 1 ]
tran 2n 20u 0 20n
meas tran loss_time trig v(benchscale) val=0.5 fall=1 targ v(out) val=$half rise=1
meas tran ready_time trig v(benchscale) val=0.5 rise=1 targ v(ready) val=$half rise=last
let loss_us = loss_time * 1e6
let ready_us = ready_time * 1e6
echo "loss_us = $&loss_us"
echo "ready_us = $&ready_us"
meas tran lost_out find v(out) at=11.9u
meas tran lost_ready find v(ready) at=11.9u
echo "lost_out_v = $&lost_out"
echo "lost_ready_v = $&lost_ready"

* return to the first correct decision, the last crossing of 10 % of vdd before the run ends 8 us later
* Out still above that level at the end leaves wake_us unprinted, and so does a last crossing before the return.
let limit = 0.1 * v(vdd)[0]
let wake_time = -1
meas tran wake_time trig v(benchscale) val=0.5 rise=1 targ v(out) val=$&limit cross=last
meas tran out_end find v(out) at=20u
echo "out_end_v = $&out_end"
if out_end < limit and wake_time > 0
  let wake_us = wake_time * 1e6
  echo "wake_us = $&wake_us"
end
.endc
.end
