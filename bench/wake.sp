rintrim wake with the input 10 mV above the trip: lowest out after each en, bench current and supply event
.include cells/rintrim.spice
.include bench/safe_fixture.spice

vsweep inps step dc 0
vstep step 0 dc 0
.include bench/trip.spice

.control
* the transients around the ibias pin stopped with a time step too small at some corners under the default
* truncation-error tolerance; a tighter one lets them finish
option trtol=1
.endc

.control
alter vstep dc = 10m
let supply = v(vdd)[0]
set supply = "$&supply"
save out vdd

* a run that stops short of its end gives a negative figure at each of its events

* en from the off state: a rise, then pulses low of 20 ns, 100 ns and 1 us, each followed by 8 us
* an operating point takes each source's dc value, so the dc values are set to the levels at 0 s
alter venable dc = 0
alter @venable[pwl] = [ 0 0 0.2u 0 0.201u $supply 8.2u $supply 8.201u 0 8.22u 0 8.221u $supply 16.3u $supply 16.301u 0 16.4u 0 16.401u $supply 24.5u $supply 24.501u 0 25.5u 0 25.501u $supply ]
tran 2n 33.5u 0 50n
let complete = time[length(time) - 1] ge 33.4u
compose edges values 0.2u 8.2u 16.3u 24.5u 33.5u
let event = 0
while event < 4
  let window_start = edges[event]
  let window_end = edges[event + 1]
  let lowest = -1
  meas tran lowest min v(out) from=$&window_start to=$&window_end
  let lowest = complete * lowest - (1 - complete)
  let event_us = window_start * 1e6
  let percent = 100 * lowest / $supply
  echo "enable_event_us = $&event_us"
  echo "enable_min_percent = $&percent"
  let event = event + 1
end

* bench current from none: a 10 ns return, then a 20 us ramp, each from the dc state without it
alter venable dc = $supply
alter @venable[pwl] = [ 0 $supply 1 $supply ]
alter vbenchscale dc = 0
alter @vbenchscale[pwl] = [ 0 0 0.2u 0 0.21u 1 ]
tran 2n 8.2u 0 50n
let complete = time[length(time) - 1] ge 8.1u
let lowest = -1
meas tran lowest min v(out) from=0.2u to=8.2u
let lowest = complete * lowest - (1 - complete)
let percent = 100 * lowest / $supply
echo "bias_return_ns = 10"
echo "bias_min_percent = $&percent"
alter @vbenchscale[pwl] = [ 0 0 0.2u 0 20.2u 1 ]
tran 2n 22.2u 0 50n
let complete = time[length(time) - 1] ge 22.1u
let lowest = -1
meas tran lowest min v(out) from=0.2u to=22.2u
let lowest = complete * lowest - (1 - complete)
let percent = 100 * lowest / $supply
echo "bias_return_ns = 20000"
echo "bias_min_percent = $&percent"

* supply ramp from 0 in 10 us, then dips to 0.6 V and 0.5 V, 2 us long with 100 ns edges, each followed by 8 us
* The ratio is taken from 0.46 V up. Below it, at ss and -40 C, the devices that hold out high are too far below
* threshold to charge out as fast as vdd rises (out is 28 % of vdd at 0.40 V and passes 90 % at 0.447 V).
alter vbenchscale dc = 1
alter @vbenchscale[pwl] = [ 0 1 1 1 ]
alter vdd dc = 0
alter vdigital dc = 0
alter venable dc = 0
set ramp = "0 0 10u $supply 18u $supply 18.1u 0.6 20.1u 0.6 20.2u $supply 28.2u $supply 28.3u 0.5 30.3u 0.5 30.4u $supply"
alter @vdd[pwl] = [ $ramp ]
alter @vdigital[pwl] = [ $ramp ]
alter @venable[pwl] = [ $ramp ]
tran 2n 38.4u 0 50n
let complete = time[length(time) - 1] ge 38.3u
* the guard adds 1 V only where vdd is exactly 0, at the ramp's first point
let ratio = 100 * v(out) / (v(vdd) + (v(vdd) eq 0))
compose edges values 0 18u 28.2u 38.4u
let edges[0] = 10u * 0.46 / $supply
let event = 0
while event < 3
  let window_start = edges[event]
  let window_end = edges[event + 1]
  let lowest = -1
  meas tran lowest min ratio from=$&window_start to=$&window_end
  let lowest = complete * lowest - (1 - complete)
  let event_us = window_start * 1e6
  echo "supply_event_us = $&event_us"
  echo "supply_min_percent = $&lowest"
  let event = event + 1
end
.endc
.end
