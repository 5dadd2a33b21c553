.subckt rt_preamp vdd vss inp inn foldp foldn pre vbp vbpc vbnc

* tail
Xtail common vbp vdd vdd sg13_lv_pmos w=0.8u l=1u m=90 $ pu x90, 18 ua

* input pair
Xinp foldp inp common common sg13_hv_pmos w=200u l=1u ng=20 $ ic about 0.4 at 9 ua for 175 us, 0.45 mv pair sigma
Xinn foldn inn common common sg13_hv_pmos w=200u l=1u ng=20 $ matched to xinp

* folding cascodes
Xcascodep mirror vbnc foldp vss sg13_lv_nmos w=2u l=0.5u m=7 $ ncu x7, 14 ua at balance
Xcascoden pre vbnc foldn vss sg13_lv_nmos w=2u l=0.5u m=7 $ ncu x7, 14 ua at balance

* cascoded mirror load
Xloadp loadp mirror vdd vdd sg13_lv_pmos w=3u l=0.6u m=7 $ w/l of 5 as in the stage-2 input, so mirror tracks the trip over temperature, 12.6 um2 of gate
Xloadn loadn mirror vdd vdd sg13_lv_pmos w=3u l=0.6u m=7 $ matched to xloadp
Xcascodeloadp mirror vbpc loadp vdd sg13_lv_pmos w=1u l=0.3u m=7 $ pcu x7, 14 ua
Xcascodeloadn pre vbpc loadn vdd sg13_lv_pmos w=1u l=0.3u m=7 $ pcu x7, 14 ua

.ends
