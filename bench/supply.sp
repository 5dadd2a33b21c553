rintrim supply current with out low and out high
.include cells/rintrim.spice
.include bench/fixture.spice

* 30 mV past the untrimmed trip each way, code 0
vsweep inps 0 dc 0 pwl(0 -30m 2u -30m 2.001u 30m 4u 30m)

.control
tran 1n 4u 0 10n
meas tran low_ua avg i(vdd) from=1u to=2u
meas tran high_ua avg i(vdd) from=3u to=4u
meas tran out_low find v(out) at=1.9u
meas tran out_high find v(out) at=3.9u
let microamps = -low_ua * 1e6
echo "idd_ua = $&microamps"
let microamps = -high_ua * 1e6
echo "idd_ua = $&microamps"
echo "out_low_v = $&out_low"
echo "out_high_v = $&out_high"
.endc

* worst over the input range at the end codes and code 0, each about its own trip: inp from -0.3 V to vdd
* in 10 mV steps, then 10 mV and 30 mV either side of the trip. Results pass between plots as strings.
.control
let top = v(vdd)[0]
set top = "$&top"
foreach count 0 32 63
  alter vcount dc = $count
  dc vsweep -40m 40m 1m
  meas dc trip find v(inp) when v(out)=v(half) rise=1
  let near_low = trip - 30m
  let near_high = trip + 30.0001m
  let trip_mv = trip * 1e3
  set trip_mv = "$&trip_mv"
  set near_low = "$&near_low"
  set near_high = "$&near_high"
  dc vsweep -0.3 $top 10m
  meas dc range_min min i(vdd)
  set range_min = "$&range_min"
  dc vsweep $near_low $near_high 10m
  meas dc near_min min i(vdd)
  let near_microamps = -1e6 * near_min
  let microamps = near_microamps
  if $range_min < near_min
    let microamps = -1e6 * $range_min
  end
  let code = $count - 32
  echo "code = $&code"
  echo "code_trip_mv = $trip_mv"
  echo "near_trip_ua = $&near_microamps"
  echo "range_ua = $&microamps"
end
.endc
.end
