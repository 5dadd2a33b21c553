* trip point and half supply, kept in the variables trip and half; trip is applied to vsweep
* each sweep centres the next, at 1 mV, 20 uV and 0.2 uV steps. The operating point that starts each sweep
* costs as much as 100 points, so a fourth sweep would not pay. The 20 uV sweep's crossing lies within 3.2 uV
* of the last one at the four corners, so the last sweep spans 10 uV either side of it.
.control
dc vsweep -40m 40m 1m
meas dc rough find v(inp) when v(out)=v(half) rise=1
let low = rough - 1.2m
let high = rough + 1.2m
dc vsweep $&low $&high 20u
meas dc coarse find v(inp) when v(out)=v(half) rise=1
let low = coarse - 10u
let high = coarse + 10u
dc vsweep $&low $&high 0.2u
meas dc trip find v(inp) when v(out)=v(half) rise=1
set trip = "$&trip"
let midpoint = v(half)[0]
set half = "$&midpoint"
alter vsweep dc = $trip
.endc
