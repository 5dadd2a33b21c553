rintrim bias-good threshold against the bench current
.include cells/rintrim.spice
.include bench/safe_fixture.spice

vsweep inps 0 dc -10m

* pin current at which ready rises, with the 100 MOhm share taken off
.control
dc vbenchon 0 6 2m
let reference = v(benchref)[0]
meas dc onset find v(benchon) when v(ready)=v(half) rise=1
meas dc pin find v(ibias) when v(ready)=v(half) rise=1
let threshold = onset * reference - pin * 1e-2
echo "threshold_ua = $&threshold"
let lowest = 1.8 * 233.15 / 300.15
let ratio = lowest / threshold
echo "range_ratio = $&ratio"
.endc
.end
