rintrim bias-good thresholds against the bench current, rising and falling
.include cells/rintrim.spice
.include bench/safe_fixture.spice

vsweep inps 0 dc -10m

* pin currents at which ready rises and falls, with the 100 MOhm share taken off
* Both sweeps start where the state is unique. 0.6 of the bench current is 0.84 uA at ss_cold, above the highest
* rising threshold that the row allows (0.7 uA), and 0 is below every falling one.
.control
dc vbenchon 0 0.6 2m
let reference = v(benchref)[0]
set reference = "$&reference"
let onset = -1
meas dc onset find v(benchon) when v(ready)=v(half) rise=1
meas dc pin find v(ibias) when v(ready)=v(half) rise=1
if onset > 0
  let threshold = onset * $reference - pin * 1e-2
  echo "threshold_ua = $&threshold"
  let lowest = 1.8 * 233.15 / 300.15
  let ratio = lowest / threshold
  echo "range_ratio = $&ratio"
  set rising = "$&threshold"
end

dc vbenchon 0.6 0 -2m
let release = -1
meas dc release find v(benchon) when v(ready)=v(half) fall=1
meas dc pin find v(ibias) when v(ready)=v(half) fall=1
if release > 0
  let falling = release * $reference - pin * 1e-2
  echo "falling_ua = $&falling"
  if $?rising
    let hysteresis = 100 * ($rising / falling - 1)
    echo "hysteresis_percent = $&hysteresis"
  end
end
.endc
.end
