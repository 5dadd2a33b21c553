rintrim power-up: vdd ramped from 0 in 10 us, out checked when vdd reaches 1.05 V
.include cells/rintrim.spice

* supplies: the dc level finds the trip, the ramp runs in the transient
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* ptat bench current into ibias
bptat 0 ibias i = iptat*(temper+273.15)/300.15
rptat ibias 0 100meg

* inputs through the source impedance
vsweep inps step dc 0
vstep step 0 dc 0
rinp inps inp 2k noisy=0
vinn inns 0 dc 0
rinn inns inn 2k noisy=0

* enable tied to the ramped supply, code 0 and centring unit off from tie cells
xtie_en en vdd 0 sg13g2_tiehi
xtie_centre centre vdd 0 sg13g2_tielo
xtie_trim5 trim5 vdd 0 sg13g2_tielo
xtie_trim4 trim4 vdd 0 sg13g2_tielo
xtie_trim3 trim3 vdd 0 sg13g2_tielo
xtie_trim2 trim2 vdd 0 sg13g2_tielo
xtie_trim1 trim1 vdd 0 sg13g2_tielo
xtie_trim0 trim0 vdd 0 sg13g2_tielo

xdut vdd 0 inp inn ibias en centre trim5 trim4 trim3 trim2 trim1 trim0 out ready rintrim

* next stage and wire on the same supply
xload load out vdd 0 sg13g2_buf_1
cwire out 0 10f
xready_load ready_load ready vdd 0 sg13g2_buf_1

* half-supply reference for the trip search
rhalfhigh vdd half 1meg
rhalflow half 0 1meg

.include bench/trip.spice

* one ramp 10 mV below the trip and one 10 mV above
.control
let supply = v(vdd)[0]
let arrival = 10u * 1.05 / supply
set arrival = "$&arrival"
alter vsweep dc = $trip
alter vstep dc = -10m
* the operating point takes vdd's dc value, so it is set to the ramp's start
alter vdd dc = 0
tran 5n 12u 0 20n
meas tran out_v find v(out) at=$arrival
meas tran ready_v find v(ready) at=$arrival
meas tran vdd_v find v(vdd) at=$arrival
let correct = out_v lt 0.1 * vdd_v
echo "correct = $&correct"
echo "out_v = $&out_v"
echo "ready_v = $&ready_v"
let excess = v(out) - 0.5 * v(vdd)
meas tran settled when excess=0 fall=last
let lead_us = ($arrival - settled) * 1e6
echo "lead_us = $&lead_us"

alter vstep dc = 10m
tran 5n 12u 0 20n
meas tran out_v find v(out) at=$arrival
meas tran vdd_v find v(vdd) at=$arrival
let correct = out_v gt 0.9 * vdd_v
echo "correct = $&correct"
echo "out_v = $&out_v"
.endc
.end
