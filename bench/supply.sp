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
.end
