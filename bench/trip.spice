* trip point and half supply, kept in the variables trip and half; trip is applied to vsweep
.control
dc vsweep -40m 40m 20u
meas dc coarse find v(inp) when v(out)=v(half) rise=1
let low = coarse - 40u
let high = coarse + 40u
dc vsweep $&low $&high 0.2u
meas dc trip find v(inp) when v(out)=v(half) rise=1
set trip = "$&trip"
let midpoint = v(half)[0]
set half = "$&midpoint"
alter vsweep dc = $trip
.endc
