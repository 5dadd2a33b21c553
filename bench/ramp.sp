rintrim delay on plain input ramps from -50 mV through the trip at 200, 50 and 12.5 mV/us
.include cells/rintrim.spice
.include bench/fixture.spice

* the trip point plus ramps that start from 50 mV below it, the level of a 1 A peak through 50 mOhm, and rise
* at 200, 50 and 12.5 mV/us (4, 1 and 0.25 A/us through 50 mOhm). Each ramp begins after 500 ns at -50 mV, so
* the clamps have settled, and runs on for 200 ns past the trip.
vsweep inps step dc 0
vstep step 0 dc 0 pwl(0 -50m 0.5u -50m 0.75u 0 0.95u 40m 1.0u 40m 1.001u -50m
+ 1.5u -50m 2.5u 0 2.7u 10m 2.8u 10m 2.801u -50m
+ 3.3u -50m 7.3u 0 7.5u 2.5m)

.include bench/trip.spice

.control
tran 50p 7.5u 0 2n
meas tran fast trig v(inp) val=$trip rise=1 targ v(out) val=$half rise=1
meas tran mid trig v(inp) val=$trip rise=2 targ v(out) val=$half rise=2
meas tran slow trig v(inp) val=$trip rise=3 targ v(out) val=$half rise=3
let nanoseconds = fast * 1e9
echo "delay_200_ns = $&nanoseconds"
let nanoseconds = mid * 1e9
echo "delay_50_ns = $&nanoseconds"
let nanoseconds = slow * 1e9
echo "delay_12p5_ns = $&nanoseconds"
.endc
.end
