.subckt rintrim vdd vss inp inn ibias trim5 trim4 trim3 trim2 trim1 trim0 out
xbias vdd vss ibias vbn vbnc vbp vbpc idac rt_bias
xcore vdd vss inp inn pre vbp vbpc vbnc vbn idac trim5 trim4 trim3 trim2 trim1 trim0 rt_core
xstage2 vdd vss pre vbp vbn out rt_stage2
.ends rintrim
