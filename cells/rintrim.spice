.subckt rintrim vdd vss inp inn ibias en centre trim5 trim4 trim3 trim2 trim1 trim0 out ready
xbias vdd vss ibias en vbn vbnc vbp vbpc idac bias_good ready rt_bias
xcore vdd vss inp inn pre foldp vbp vbpc vbnc vbn idac centre trim5 trim4 trim3 trim2 trim1 trim0 rt_core
xstage2 vdd vss pre foldp vbp vbn bias_good ready out rt_stage2
.ends rintrim
