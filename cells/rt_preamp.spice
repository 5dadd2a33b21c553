.subckt rt_preamp vdd vss inp inn foldp foldn pre vbp vbpc vbnc vbn

* tail
Xtail common vbp vdd vdd sg13_lv_pmos w=0.8u l=1u m=90 $ pu x90, 18 ua

* input pair
Xinp foldp inp common common sg13_hv_pmos w=200u l=1u ng=20 $ ic about 0.4 at 9 ua for 175 us, 0.45 mv pair sigma
Xinn foldn inn common common sg13_hv_pmos w=200u l=1u ng=20 $ matched to xinp

* folding cascodes
Xcascodep mirror vbnc foldp vss sg13_lv_nmos w=2u l=0.5u m=7 $ ncu x7, 14 ua at balance
Xcascoden pre vbnc foldn vss sg13_lv_nmos w=2u l=0.5u m=7 $ ncu x7, 14 ua at balance

* cascoded mirror load
Xloadp loadp mirror vdd vdd sg13_lv_pmos w=1u l=0.6u m=7 $ pmu x7, gate pole near 1 ns
Xloadn loadn mirror vdd vdd sg13_lv_pmos w=1u l=0.6u m=7 $ pmu x7, matched to xloadp
Xcascodeloadp mirror vbpc loadp vdd sg13_lv_pmos w=1u l=0.3u m=7 $ pcu x7, 14 ua
Xcascodeloadn pre vbpc loadn vdd sg13_lv_pmos w=1u l=0.3u m=7 $ pcu x7, 14 ua

* trip replica
Xtrip trip trip vdd vdd sg13_lv_pmos w=1u l=1u $ s2p copy, sits at the stage-2 trip
Xupperfeed upper vbp vdd vdd sg13_lv_pmos w=0.8u l=1u m=20 $ pu x20, 4 ua
Xupperres upper trip vss rppd w=0.5u l=32u b=9 $ 2 ua x 167k gives the upper offset
Xlowerres trip lower vss rppd w=0.5u l=13.9u b=9 $ 4 ua x 72k gives the lower offset
Xlowersink lower vbn vss vss sg13_lv_nmos w=8u l=4u m=3 $ nu x3, leaves 2 ua in xtrip

* clamp gate replicas
Xclampnfeed clampn vbp vdd vdd sg13_lv_pmos w=0.8u l=1u m=10 $ pu x10, 2 ua
Xclampncopy clampn clampn lower vss sg13_lv_nmos w=5u l=0.3u $ same as xclampn
Xclamppcopy clampp clampp upper vdd sg13_lv_pmos w=5u l=0.3u $ same as xclampp
Xclamppsink clampp vbn vss vss sg13_lv_nmos w=8u l=4u $ nu, 2 ua

* pre clamps
* the offsets are sized for under 1 na of leakage 50 mv from the trip. a single clamp device
* needs about 0.3 v from that to the full tail current, so pre settles near trip -0.35 / +0.35 v.
Xclampn vdd clampn pre vss sg13_lv_nmos w=5u l=0.3u $ 5 um, wider clamps load pre and slow the step
Xclampp vss clampp pre vdd sg13_lv_pmos w=5u l=0.3u $ 5 um, wider clamps load pre and slow the step

* wire loads
Xwirepre pre vss cparasitic c=20f
Xwirefoldp foldp vss cparasitic c=20f
Xwirefoldn foldn vss cparasitic c=20f
Xwirecommon common vss cparasitic c=10f
Xwiremirror mirror vss cparasitic c=10f
.ends
