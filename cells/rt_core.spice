.subckt rt_core vdd vss inp inn pre foldp vbp vbpc vbnc vbn idac centre trim5 trim4 trim3 trim2 trim1 trim0
xpreamp vdd vss inp inn foldp foldn pre vbp vbpc vbnc rt_preamp
xtrimdac vdd vss foldp foldn vbn idac centre trim5 trim4 trim3 trim2 trim1 trim0 rt_trimdac
.ends rt_core
