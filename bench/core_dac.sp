rt_core trim DAC linearity with pre held at the stage-2 trip level
.include cells/rt_bias.spice

vdd vdd 0 {vdd}
vdigital vdigital 0 {vdd}
bptat 0 ibias i = iptat*(temper+273.15)/300.15
rptat ibias 0 100meg
xbias vdd 0 ibias vdigital vbn vbnc vbp vbpc idac bias_good ready rt_bias

* inputs at 0 V through the source impedance, pre held where stage 2 trips
rinp inp 0 2k
rinn inn 0 2k
vpre pre 0 dc {vdd - 0.55}

.include bench/code.spice
xdrive5 trim5 code5 vdigital 0 sg13g2_buf_1
xdrive4 trim4 code4 vdigital 0 sg13g2_buf_1
xdrive3 trim3 code3 vdigital 0 sg13g2_buf_1
xdrive2 trim2 code2 vdigital 0 sg13g2_buf_1
xdrive1 trim1 code1 vdigital 0 sg13g2_buf_1
xdrive0 trim0 code0 vdigital 0 sg13g2_buf_1

xcore vdd 0 inp inn pre foldp vbp vbpc vbnc vbn idac 0 trim5 trim4 trim3 trim2 trim1 trim0 rt_core

* one code step moves 2 i0 between the folding nodes
.control
dc vcount 0 63 1
let current = i(vpre)
let steps = current[1,63] - current[0,62]
let average = mean(steps)
let worst = vecmax(abs(steps / average - 1))
let unit = abs(average) / 2 * 1e9
echo "dnl_lsb = $&worst"
echo "unit_na = $&unit"
.endc
.end
