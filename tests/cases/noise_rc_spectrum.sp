10 kOhm and 10 nF: white input-referred noise of the resistor, rolled off at the output
vin in 0 dc 0 ac 1
r1 in out 10k
c1 out 0 10n
.control
op
dc vin 0 1 0.5
noise v(out) vin dec 20 10k 10meg

setplot previous
print length(inoise_spectrum)
wrdata noise_rc_spectrum.txt inoise_spectrum
.endc
.end
