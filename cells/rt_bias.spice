.subckt rt_bias vdd vss ibias en vbn vbnc vbp vbpc idac bias_good ready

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

* ready
* ready takes bias good as well as the delay, so it falls at once and not with the capacitor
Xready_pa ready_b wake_done vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ nand of wake_done and bias good
Xready_pb ready_b bias_good vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ nand of wake_done and bias good
Xready_na ready_b wake_done ready_stack vss sg13_lv_nmos w=0.6u l=0.13u $ twice the inverter nmos for the stack
Xready_nb ready_stack bias_good vss vss sg13_lv_nmos w=0.6u l=0.13u $ twice the inverter nmos for the stack
Xready_out_p ready ready_b vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives one buffer and stage 2
Xready_out_n ready ready_b vss vss sg13_lv_nmos w=0.5u l=0.13u $ drives one buffer and stage 2

* undelayed bias good
Xbias_good_pa bias_good_b en vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ nand of en, good and supply good
Xbias_good_pb bias_good_b good vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ nand of en, good and supply good
Xbias_good_pc bias_good_b supply_good vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ nand of en, good and supply good
Xbias_good_na bias_good_b en good_stack_a vss sg13_lv_nmos w=0.9u l=0.13u $ three times the inverter nmos for the stack
Xbias_good_nb good_stack_a good good_stack_b vss sg13_lv_nmos w=0.9u l=0.13u $ three times the inverter nmos for the stack
Xbias_good_nc good_stack_b supply_good vss vss sg13_lv_nmos w=0.9u l=0.13u $ three times the inverter nmos for the stack
Xbias_good_out_p bias_good bias_good_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ drives the stage-2 replica switches
Xbias_good_out_n bias_good bias_good_b vss vss sg13_lv_nmos w=0.6u l=0.13u $ twice minimum, so its wire falls ahead of the comparator in a supply dip

* wake delay
Xwake_reset wake bias_good_b vss vss sg13_lv_nmos w=1u l=0.13u $ empties the capacitor within a few ns
Xwake_first_p wake_b wake vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ static level, near minimum
Xwake_first_n wake_b wake vss vss sg13_lv_nmos w=0.3u l=0.13u $ static level, near minimum
Xwake_second_p wake_done wake_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ static level, near minimum
Xwake_second_n wake_done wake_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ static level, near minimum

* supply good
* the sense device sits near its zero temperature coefficient at this current, so the supply at which it takes
* the mirrored current moves by 15 mv or less from -40 to 125 c. The mirror hangs from vbn because the vbp
* branch stops at low supply, which would read as a good supply.
Xsupply_sink supply_diode vbn supply_switch vss sg13_lv_nmos w=0.8u l=4u $ a tenth of nu, 0.2 ua
Xsupply_switch supply_switch en vss vss sg13_lv_nmos w=1u l=0.13u $ short, so it leaks little with en low
* the diode would float with no bench current, which stalls the operating point at -40 c
Xsupply_release supply_diode good vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum, off once the current is good
Xsupply_diode supply_diode supply_diode vdd vdd sg13_lv_pmos w=0.8u l=1u $ pu
Xsupply_mirror supply_sense supply_diode vdd vdd sg13_lv_pmos w=0.8u l=1u $ pu
Xsupply_sense supply_sense vdd vss vss sg13_hv_nmos w=0.3u l=5u $ gate on vdd, trips at 0.75 to 0.80 v over process
Xsupply_good_p supply_good supply_sense vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ static level, near minimum
Xsupply_good_n supply_good supply_sense vss vss sg13_lv_nmos w=0.3u l=0.13u $ static level, near minimum

* hysteresis
Xsense_extra sense_extra vss vdd vdd sg13_lv_pmos w=0.15u l=50u $ about a quarter of the fixed source current
Xsense_hold sense good sense_extra vdd sg13_lv_pmos w=0.15u l=0.13u $ adds it until the copy wins

* wake capacitor and its charge
Xwake_source wake vbp vdd vdd sg13_lv_pmos w=0.8u l=1u $ one pu, 0.2 ua
Xwake_capacitor wake vss cap_cmim w=18u l=18u $ 0.49 pf, 324 um2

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
Xwire_bias_good bias_good vss cparasitic c=10f
Xwire_wake wake vss cparasitic c=2f
Xwire_ready ready vss cparasitic c=10f

.ends rt_bias
