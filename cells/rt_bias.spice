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
Xvbpc_sink vbpc_sink vbn vss vss sg13_lv_nmos w=8u l=4u $ nu, 2 ua replica current
* the long nu conducts about 0.6 ua at zero gate drive at ff and 125 c, so en cuts this branch when off. A cascode
* here would move vbpc and, through the idac cascode, the step by 1 %.
Xvbpc_switch vbpc en vbpc_sink vss sg13_lv_nmos w=1u l=0.13u $ about 10 mv at 2 ua
Xvbpc_cascode vbpc vbpc vbpc_upper vdd sg13_lv_pmos w=1u l=0.3u $ pcu at 2 ua, same density as the load cascodes
* short pair in place of the mirror device, so its drop follows the pmu saturation voltage plus about 70 mV
Xvbpc_upper vbpc_upper vbpc vbpc_lower vdd sg13_lv_pmos w=0.15u l=0.25u $ length sets the mirror vsd
Xvbpc_lower vbpc_lower vbpc vdd vdd sg13_lv_pmos w=0.15u l=0.25u $ same as upper

* bias good
* a copy of the reference current against a fixed source, a long pmos at full gate drive that no bias node feeds.
* The copy is cascoded from ibias because its nu alone conducts about 0.6 ua at zero gate drive at ff and 125 c,
* enough to read as bias good with no bench current.
Xsense_copy sense_copy vbn vss vss sg13_lv_nmos w=8u l=4u $ nu, copies the reference current
Xsense_cascode sense ibias sense_copy vss sg13_lv_nmos w=2u l=0.5u $ ncu, as in the vbp branch
Xsense_fixed sense vss vdd vdd sg13_lv_pmos w=0.15u l=15u $ weak fixed source, sets the threshold near 0.35 ua
Xgood_p good sense vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ static level, near minimum
Xgood_n good sense vss vss sg13_lv_nmos w=0.3u l=0.13u $ static level, near minimum
Xready_pa ready_b good vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ nand of good and en
Xready_pb ready_b en vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ nand of good and en
Xready_na ready_b good ready_stack vss sg13_lv_nmos w=0.6u l=0.13u $ twice the inverter nmos for the stack
Xready_nb ready_stack en vss vss sg13_lv_nmos w=0.6u l=0.13u $ twice the inverter nmos for the stack
Xready_out_p ready ready_b vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives one buffer and stage 2
Xready_out_n ready ready_b vss vss sg13_lv_nmos w=0.5u l=0.13u $ drives one buffer and stage 2

* off state
* ibias is pulled to vss, which cuts both cascode diodes, so every mirror from the pin stops. The nmos switches
* are short because long lv nmos conduct far more at zero gate drive at ff and 125 c (0.6 ua for a nu).
Xen_p en_b en vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ static level, near minimum
Xen_n en_b en vss vss sg13_lv_nmos w=0.3u l=0.13u $ static level, near minimum
Xoff_ibias ibias en_b vss vss sg13_lv_nmos w=1u l=0.13u $ holds the pin within 20 mv of vss
Xoff_vbn vbn en_b vss vss sg13_lv_nmos w=0.5u l=0.13u $ discharges the vbn gates
Xoff_vbnc vbnc en_b vss vss sg13_lv_nmos w=0.5u l=0.13u $ cascodes off
Xoff_vbp vbp en vdd vdd sg13_lv_pmos w=1u l=1u $ tail and pmos sources off
Xoff_vbpc vbpc en vdd vdd sg13_lv_pmos w=1u l=1u $ load cascodes off

* wiring
Xwire_vbn vbn vss cparasitic c=10f
Xwire_vbnc vbnc vss cparasitic c=10f
Xwire_vbp vbp vss cparasitic c=10f
Xwire_vbpc vbpc vss cparasitic c=10f
Xwire_sense sense vss cparasitic c=2f
Xwire_ready ready vss cparasitic c=10f

.ends rt_bias
