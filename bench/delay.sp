rintrim delay for a 100 mV step with 10 mV overdrive
.include cells/rintrim.spice
.include bench/fixture.spice

* trip point plus steps to 10 mV past it, 1 ns edges
vsweep inps step dc 0
vstep step 0 dc 0 pwl(0 -90m 300n -90m 301n 10m 700n 10m 701n 90m 1u 90m 1.001u -10m 1.4u -10m)

.include bench/trip.spice

.control
tran 20p 1.4u 0 0.5n
meas tran rising trig v(inp) val=$trip rise=1 targ v(out) val=$half rise=1
meas tran falling trig v(inp) val=$trip fall=1 targ v(out) val=$half fall=1
let nanoseconds = rising * 1e9
echo "delay_ns = $&nanoseconds"
let nanoseconds = falling * 1e9
echo "delay_ns = $&nanoseconds"
.endc
.end
