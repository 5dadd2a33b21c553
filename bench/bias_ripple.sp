rintrim ready on a slow bench-current ramp through the detector thresholds, with a 1 MHz ripple
.include cells/rintrim.spice
.include bench/safe_fixture.spice

vsweep inps 0 dc -10m

* the ripple is 20 % of the ramp's own current, so 20 % of the threshold wherever ready rises
bripple 0 ibias i = 0.2*v(benchscale)*iptat*(temper+273.15)/300.15*sin(6.283185307e6*time)

.control
* the transient around the ibias pin stopped with a time step too small at tt under the default truncation-error
* tolerance; a tighter one lets it finish
option trtol=1
* 3 % to 60 % of the bench current in 100 us, below every falling threshold and above every rising one that
* the threshold row allows (0.7 uA is 50 % of the bench current at ss_cold)
* the operating point takes the dc value, so it is set to the ramp's start
alter vbenchscale dc = 0.03
alter @vbenchscale[pwl] = [ 0 0.03 100u 0.6 ]
save ready benchscale ibias half benchref
tran 2n 100u 0 50n
let half = v(half)[0]
set half = "$&half"
let reference = v(benchref)[0]
set reference = "$&reference"

* rising edges of ready at half supply, none printed if the run stopped short
let above = v(ready) gt $half
let points = length(above)
let rises = above[1,points - 1] gt above[0,points - 2]
let edges = floor(mean(rises) * length(rises) + 0.5)
if time[points - 1] ge 99.9u
  echo "ramp_edges = $&edges"
end

* pin current at the first edge, ripple included
let edge_time = -1
meas tran edge_time when v(ready)=$half rise=1
if edge_time > 0
  meas tran edge_scale find v(benchscale) at=$&edge_time
  meas tran edge_pin find v(ibias) at=$&edge_time
  let ramp = edge_scale * $reference
  let edge_ua = ramp * (1 + 0.2 * sin(6.283185307e6 * edge_time)) - edge_pin * 1e-2
  let edge_us = edge_time * 1e6
  echo "ramp_edge_ua = $&edge_ua"
  echo "ramp_edge_us = $&edge_us"
end
.endc
.end
