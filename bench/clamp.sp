rintrim pre clamp loop settling after a 300 mV overdrive step
.include cells/rintrim.spice
.include bench/fixture.spice

vsweep inps step dc 0
vstep step 0 dc 0 pwl(0 -300m 300n -300m 301n 300m 700n 300m 701n -300m 1.1u -300m)

.include bench/trip.spice

* pre at the trip point is the stage-2 trip level
.control
* pre is read at the end of a short sweep up to the trip, because an op right at the trip can fail every
* stepping method (extracted core at ss_cold) while a sweep that starts 40 uV below it converges
let low = $trip - 40u
dc vsweep $&low $trip 1u
let level = v(xdut.pre)[length(v(xdut.pre)) - 1]
set level = "$&level"
tran 20p 1.1u 0 0.5n
meas tran rising when v(out)=$half rise=1
meas tran falling when v(out)=$half fall=1

* closest return of pre towards the trip once the clamp has caught it, each edge
let start = rising + 5n
meas tran highest max v(xdut.pre) from=$&start to=700n
meas tran lowest min v(xdut.pre) from=$&start to=700n
let margin = 1e3 * min(abs(highest - $level), abs(lowest - $level))
echo "margin_mv = $&margin"
let start = falling + 5n
meas tran highest max v(xdut.pre) from=$&start to=1.1u
meas tran lowest min v(xdut.pre) from=$&start to=1.1u
let margin = 1e3 * min(abs(highest - $level), abs(lowest - $level))
echo "margin_mv = $&margin"

* ripple left at the end of each clamped interval
meas tran top max v(xdut.pre) from=600n to=700n
meas tran bottom min v(xdut.pre) from=600n to=700n
let ripple = 1e3 * (top - bottom)
echo "ripple_mv = $&ripple"
meas tran top max v(xdut.pre) from=1u to=1.1u
meas tran bottom min v(xdut.pre) from=1u to=1.1u
let ripple = 1e3 * (top - bottom)
echo "ripple_mv = $&ripple"
.endc
.end
