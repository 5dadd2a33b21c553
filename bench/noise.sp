rintrim input-referred noise at the trip point
.include cells/rintrim.spice
.include bench/fixture.spice

vsweep inps 0 dc 0 ac 1

.include bench/trip.spice

* noise at pre over the gain from inp to pre, source resistors noiseless
* the spectrum is integrated by bench/noise_post.py, because inoise_total reads high where the gain falls in band
.control
noise v(xdut.pre) vsweep dec 20 10k 10meg
setplot previous
wrdata noise_spectrum.txt inoise_spectrum
.endc
.end
