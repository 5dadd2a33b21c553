* supplies
vdd vdd 0 {vdd}
vdigital vdigital 0 {vdd}

* ptat bench current into ibias
bptat 0 ibias i = iptat*(temper+273.15)/300.15
rptat ibias 0 100meg

* inputs through the source impedance, kept out of the noise figure
rinp inps inp 2k noisy=0
vinn inns 0 dc 0
rinn inns inn 2k noisy=0

* enable tied high, centring unit from a buffer
xtie_en en vdigital 0 sg13g2_tiehi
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
