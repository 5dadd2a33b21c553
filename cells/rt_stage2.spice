.subckt rt_stage2 vdd vss pre vbn out

* gain stage
Xinput s2o pre vdd vdd sg13_lv_pmos w=1u l=1u $ s2p unit, copied by the preamp clamp replica, trips about 0.57 V below vdd
Xload s2o vbn vss vss sg13_lv_nmos w=8u l=4u $ nu, 2 ua pull-down

* output inverter
Xinverter_p out s2o vdd vdd sg13_lv_pmos w=1u l=0.13u $ small to keep s2o light, since the 2 ua slew on s2o sets the out edges
Xinverter_n out s2o vss vss sg13_lv_nmos w=0.5u l=0.13u $ half the pmos width for a mid-rail switching point

* wiring
Xwire_s2o s2o vss cparasitic c=5f
Xwire_out out vss cparasitic c=10f

.ends rt_stage2
