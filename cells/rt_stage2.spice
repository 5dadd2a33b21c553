.subckt rt_stage2 vdd vss pre vbp vbn out

* gain stage
Xinput s2o pre vdd vdd sg13_lv_pmos w=1u l=1u $ s2p unit, copied by the clamp replica, trips about 0.57 V below vdd
Xload s2o vbn vss vss sg13_lv_nmos w=8u l=4u $ nu, 2 ua pull-down

* trip replica
Xtrip trip trip vdd vdd sg13_lv_pmos w=1u l=1u $ copy of xinput, sits at the trip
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

* output inverter
Xinverter_p out s2o vdd vdd sg13_lv_pmos w=1u l=0.13u $ small to keep s2o light, since the 2 ua slew on s2o sets the out edges
Xinverter_n out s2o vss vss sg13_lv_nmos w=0.5u l=0.13u $ half the pmos width for a mid-rail switching point

* wiring
Xwire_pre pre vss cparasitic c=20f
Xwire_s2o s2o vss cparasitic c=5f
Xwire_out out vss cparasitic c=10f

.ends rt_stage2
