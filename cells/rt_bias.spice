.subckt rt_bias vdd vss ibias en vbn vbnc vbp vbpc idac ready

* reference
* the cascode diode lifts the ibias pin to about 0.6 V and gives the sinks below the same vds as the reference
Xreference_cascode ibias ibias vbn vss sg13_lv_nmos w=2u l=0.5u $ ncu at 2 ua
Xreference vbn vbn vss vss sg13_lv_nmos w=8u l=4u $ nu diode, sets vbn

* pmos unit bias
Xvbp_sink vbp_sink vbn vss vss sg13_lv_nmos w=8u l=4u $ nu, 2 ua
Xvbp_cascode vbp ibias vbp_sink vss sg13_lv_nmos w=2u l=0.5u $ ncu, holds the sink vds at vbn
Xvbp_diode vbp vbp vdd vdd sg13_lv_pmos w=0.8u l=1u m=10 $ pu m=10 at 2 ua

* dac reference current
Xidac idac_source vbp vdd vdd sg13_lv_pmos w=0.8u l=1u m=9 $ pu m=9, 1.8 ua so i0 = 28 na over 64 units
Xidac_cascode idac vbpc idac_source vdd sg13_lv_pmos w=1u l=0.3u $ pcu, keeps the pu vsd near the diode vsd

* nmos cascode bias
Xvbnc_source vbnc vbp vdd vdd sg13_lv_pmos w=0.8u l=1u m=10 $ pu m=10, 2 ua replica current
Xvbnc_cascode vbnc vbnc vbnc_upper vss sg13_lv_nmos w=2u l=0.5u $ ncu at 2 ua, same density and body bias as the preamp cascodes
* the two short devices with gates on vbnc stand in for the fold source. Their drop holds the folding nodes
* between 0.21 and 0.28 V over corners, where a long diode or a single long device drifted by more than 100 mV.
Xvbnc_upper vbnc_upper vbnc vbnc_lower vss sg13_lv_nmos w=0.25u l=0.18u $ width sets the folding node level, 0.275 v at ss, 125 c, which leaves 0.32 v to the stage-2 trip
Xvbnc_lower vbnc_lower vbnc vss vss sg13_lv_nmos w=0.25u l=0.18u $ same as upper

* pmos cascode bias
Xvbpc_sink vbpc vbn vss vss sg13_lv_nmos w=8u l=4u $ nu, 2 ua replica current
Xvbpc_cascode vbpc vbpc vbpc_upper vdd sg13_lv_pmos w=1u l=0.3u $ pcu at 2 ua, same density as the load cascodes
* short pair in place of the mirror device, so its drop follows the pmu saturation voltage plus about 70 mV
Xvbpc_upper vbpc_upper vbpc vbpc_lower vdd sg13_lv_pmos w=0.15u l=0.25u $ length sets the mirror vsd
Xvbpc_lower vbpc_lower vbpc vdd vdd sg13_lv_pmos w=0.15u l=0.25u $ same as upper

* bias good, first cut: ready follows en
Xready_p ready_b en vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ static level, near minimum
Xready_n ready_b en vss vss sg13_lv_nmos w=0.3u l=0.13u $ static level, near minimum
Xready_out_p ready ready_b vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives one buffer
Xready_out_n ready ready_b vss vss sg13_lv_nmos w=0.5u l=0.13u $ drives one buffer

* wiring
Xwire_vbn vbn vss cparasitic c=10f
Xwire_vbnc vbnc vss cparasitic c=10f
Xwire_vbp vbp vss cparasitic c=10f
Xwire_vbpc vbpc vss cparasitic c=10f

.ends rt_bias
