rintrim delay after the input is held at -0.3 V and at vdd
.include cells/rintrim.spice
.include bench/fixture.spice

vsweep inps step dc 0
vstep step 0 dc 0

.include bench/trip.spice

* inp at -0.3 V, then 10 mV above the trip; inp at vdd, then 10 mV below the trip; 1 ns edges
.control
let supply = v(vdd)[0]
let low = -0.3 - $trip
let above = 10m
let high = supply - $trip
let below = -10m
alter @vstep[pwl] = [ 0 $&low 2u $&low 2.001u $&above 2.5u $&above 2.501u $&high 4.5u $&high 4.501u $&below 5u $&below ]
tran 20p 5u 0 0.5n
meas tran held_low find v(inp) at=1.9u
meas tran held_high find v(inp) at=4.4u
echo "held_low_v = $&held_low"
echo "held_high_v = $&held_high"
* timed from the differential input, because a 1.5 V edge through the source resistors also moves inn
let differential = v(inp) - v(inn)
meas tran rising trig differential val=$trip rise=1 targ v(out) val=$half rise=1 td=1u
meas tran falling trig differential val=$trip fall=1 targ v(out) val=$half fall=1 td=4u
let nanoseconds = rising * 1e9
echo "delay_ns = $&nanoseconds"
let nanoseconds = falling * 1e9
echo "delay_ns = $&nanoseconds"
meas tran out_above find v(out) at=2.45u
meas tran out_below find v(out) at=4.95u
echo "out_above_v = $&out_above"
echo "out_below_v = $&out_below"
.endc
.end
