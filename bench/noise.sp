rintrim input-referred noise at the trip point
.include cells/rintrim.spice
.include bench/fixture.spice

vsweep inps 0 dc 0 ac 1

.include bench/trip.spice

* noise at pre over the gain from inp to pre, source resistors noiseless
.control
noise v(xdut.pre) vsweep dec 20 10k 10meg
let microvolts = inoise_total * 1e6
echo "vn_uvrms = $&microvolts"
.endc
.end
