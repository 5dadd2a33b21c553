* supplies
vdd vdd 0 {vdd}
vdigital vdigital 0 {vdd}

* ptat bench current into ibias, scaled by v(benchscale) and v(benchon) so a bench can remove it
vbenchscale benchscale 0 dc 1
vbenchon benchon 0 dc 1
bptat 0 ibias i = v(benchscale)*v(benchon)*iptat*(temper+273.15)/300.15
rptat ibias 0 100meg
* the same current in microamps, for measures
bbenchref benchref 0 v = iptat*(temper+273.15)/300.15*1e6

* inputs through the source impedance
rinp inps inp 2k noisy=0
vinn inns 0 dc 0
rinn inns inn 2k noisy=0

* enable and centring unit from buffers
venable enableset 0 dc {vdd}
xdrive_en en enableset vdigital 0 sg13g2_buf_1
vcentre centreset 0 dc 0
xdrive_centre centre centreset vdigital 0 sg13g2_buf_1

xdut vdd 0 inp inn ibias en centre trim5 trim4 trim3 trim2 trim1 trim0 out ready rintrim

* next stage and wire
xload load out vdigital 0 sg13g2_buf_1
cwire out 0 10f
xready_load ready_load ready vdigital 0 sg13g2_buf_1

* half-supply reference for measures
rhalfhigh vdigital half 1meg
rhalflow half 0 1meg
.include code.spice
.include trim_buffers.spice
