rintrim input pair transconductance with the folding nodes lowered by 50 mV
.include cells/rintrim.spice

* the macro's blocks with a shift in vbnc; 65 mV there lowers both folding nodes by about 50 mV
vdd vdd 0 {vdd}
bptat 0 ibias i = iptat*(temper+273.15)/300.15
rptat ibias 0 100meg
vsweep inps 0 dc 0
rinp inps inp 2k
rinn inn 0 2k
xcode5 trim5 vdd 0 sg13g2_tielo
xcode4 trim4 vdd 0 sg13g2_tielo
xcode3 trim3 vdd 0 sg13g2_tielo
xcode2 trim2 vdd 0 sg13g2_tielo
xcode1 trim1 vdd 0 sg13g2_tielo
xcode0 trim0 vdd 0 sg13g2_tielo
xbias vdd 0 ibias vdd vbn vbnc vbp vbpc idac bias_good ready rt_bias
vshift vbnc vbnc_core dc 0
xcore vdd 0 inp inn pre foldp vbp vbpc vbnc_core vbn idac 0 trim5 trim4 trim3 trim2 trim1 trim0 rt_core
xstage2 vdd 0 pre foldp vbp vbn bias_good ready out rt_stage2
xload load out vdd 0 sg13g2_buf_1
rhalfhigh vdd half 1meg
rhalflow half 0 1meg

.include bench/trip.spice

.control
op
let gm = @n.xcore.xpreamp.xinp.nsg13_hv_pmos[gm]
let fold = v(foldp)
let gmus = gm * 1e6
echo "gm1_us = $&gmus"
echo "fold_v = $&fold"
set first = "$&gm"

* the input stays at the first trip point, and xinp sits on the diode side, which pre cannot pull
alter vshift dc = 65m
op
let gmlow = @n.xcore.xpreamp.xinp.nsg13_hv_pmos[gm]
let foldlow = v(foldp)
let change = 100 * ($first - gmlow) / $first
let gmus = gmlow * 1e6
echo "gm1_lowered_us = $&gmus"
echo "fold_lowered_v = $&foldlow"
echo "gm1_change_pct = $&change"
.endc
.end
