.subckt rt_stage2 vdd vss pre foldp vbp vbn bias_good ready out

* gain stage
* pre has a resistive load to a replica of its switching level, so near the trip it follows the input with a
* gain of about 15 and a time constant of about 11 ns, and a slow ramp no longer waits for pre to leave its clamp.
* the input current is mirrored onto s2o and compared there with a copy of the replica current.
Xinput mirror pre input_source vdd sg13_lv_pmos w=2u l=0.4u $ w/l of 5 lifts the trip to about 0.6 v at ss, 125 c, on 0.8 um2 of gate
Xinput_switch input_source ready_b vdd vdd sg13_lv_pmos w=8u l=0.13u $ under 1 mv at 2 ua, so the stage-2 trip moves little
Xmirror_diode mirror mirror vss vss sg13_lv_nmos w=1u l=0.5u $ small, so the mirror node settles in about 1 ns
* the mirror gate is grounded while ready is low, so the mirror output does not leak from s2o, which the reference
* mirror then holds at vdd (0.45 ua at ff and 125 c with en low, from the input device's own leakage)
Xmirror_off mirror ready_b vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, about 0.3 ff on the mirror node
Xmirror_out s2o mirror vss vss sg13_lv_nmos w=1u l=0.5u m=2 $ 4 ua at the trip; twice the input current halves the slew time of s2o
Xreference_diode reference reference reference_source vdd sg13_lv_pmos w=1u l=0.5u $ same size as xmirror_diode keeps s2o light
Xreference_sink reference vbn vss vss sg13_lv_nmos w=8u l=4u $ nu, the replica's current
Xreference_out s2o reference reference_out_source vdd sg13_lv_pmos w=1u l=0.5u m=2 $ 4 ua, balances xmirror_out where xinput carries the replica current
* the diode is cut from vdd while bias good is low, because the sink's long nmos leaks about 0.5 ua at zero gate
* drive at ff and 125 c. The sink then pulls the mirror gate low and xreference_out holds s2o high, the state of an
* input above the trip, which keeps out high through a supply dip until ready falls. A switch in the sink instead
* left s2o to the input device in a dip to 0.5 V at ss_cold, and out fell to 10 % of vdd before ready did.
Xreference_switch reference_source bias_good_b vdd vdd sg13_lv_pmos w=8u l=0.13u $ as xinput_switch, under 1 mv at 2 ua
Xreference_out_drop reference_out_source vss vdd vdd sg13_lv_pmos w=8u l=0.13u m=2 $ always on, the same drop at 4 ua
Xlinear pre level vss rppd w=0.5u l=136u $ 70 kohm, with the level replica a gain of about 15 on pre; more slows a ramp by r times pre's 120 ff

* level replica
* the resistor returns to a replica of its own, because its current would move the trip node and with it the clamps
Xlevel level level level_source vdd sg13_lv_pmos w=2u l=0.4u $ copy of xinput
Xlevel_switch level_source bias_good_b vdd vdd sg13_lv_pmos w=8u l=0.13u $ same as xinput_switch
Xlevel_sink level vbn vss vss sg13_lv_nmos w=8u l=4u $ nu, same current as xreference_sink

* trip replica
* the replica is cut from vdd while bias good is low, because with the bias off the trip node and the clamp
* gates float up and feed pre into the off folding sources, whose long nmos conduct about 0.5 ua at zero gate
* drive at ff and 125 c. It runs before ready, so the clamps hold pre at its running level during the wake delay.
Xtrip trip trip trip_source vdd sg13_lv_pmos w=2u l=0.4u $ copy of xinput
Xtrip_switch trip_source bias_good_b vdd vdd sg13_lv_pmos w=8u l=0.13u $ same as xinput_switch
Xtripsink trip vbn vss vss sg13_lv_nmos w=8u l=4u $ nu, same current as xreference_sink

* clamp gate replicas
* each sense device reaches its 0.2 ua bias current where the 30-fold copy on the trip node runs at 0.2 ua, so
* its clamp sets in about n ut ln 30 from the trip: 0.09 v at -40 c, 0.11 v at 27 c and 0.14 v at 125 c
Xlowfeed lowgate vbp vdd vdd sg13_lv_pmos w=0.8u l=1u $ one pu, 0.2 ua
Xlowcopy lowgate lowgate trip vss sg13_lv_nmos w=0.5u l=0.5u m=30 $ xlowsense x30
Xhighcopy highgate highgate trip vdd sg13_lv_pmos w=0.5u l=0.5u m=30 $ xhighsense x30
Xhighsink highgate vbn vss vss sg13_lv_nmos w=0.8u l=4u $ a tenth of nu, 0.2 ua

* low clamp
* the sense device and its bias form a flipped follower, so the shunt turns on within a few mv once the
* sense current passes the bias current
Xlowsense lowdrive lowgate pre vss sg13_lv_nmos w=0.5u l=0.5u $ small, since its source sits on pre
Xlowbias lowdrive vbp vdd vdd sg13_lv_pmos w=0.8u l=1u $ one pu, 0.2 ua sets the clamp threshold
Xlowshunt pre lowdrive vdd vdd sg13_lv_pmos w=3u l=0.13u $ sources the full tail current at ss, -40 c
Xlowdamp pre lowdrive cap_cmim w=2.6u l=2.6u $ 10 ff across the shunt damps the clamp loop, which rings with its gate-drain overlap alone
* bias good low holds the shunt off, since lowdrive floats with the bias off. The switch rests with almost no vds.
Xlowdrive_off lowdrive bias_good vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum, about 0.3 ff on lowdrive

* high clamp
* the shunt returns pre's surplus to foldp rather than vss. Once the pair leaves foldp, the mirror would
* otherwise source the whole folding current on both sides and the tail current would be drawn twice; the
* current into foldp brings the mirror back to its balance current, so the supply stays as at the trip.
Xhighsense highdrive highgate pre vdd sg13_lv_pmos w=0.5u l=0.5u $ small, since its source sits on pre
Xhighbias highdrive vbn vss vss sg13_lv_nmos w=0.8u l=4u $ a tenth of nu, 0.2 ua sets the clamp threshold
Xhighshunt pre highdrive foldp vss sg13_lv_nmos w=8u l=0.5u $ sinks half the tail at ss, -40 c with 0.37 v from foldp; l of 0.5 for its lower threshold, and 0.5 na of leakage at ff, 125 c with its source above its gate
Xhighdamp pre highdrive cap_cmim w=3.7u l=3.7u $ 20 ff, twice xlowdamp, because the wider shunt's gate slows highdrive and the clamp undershoots towards the trip

* output gate
Xgood_inverter_p bias_good_b bias_good vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ static level, near minimum
Xgood_inverter_n bias_good_b bias_good vss vss sg13_lv_nmos w=0.15u l=0.13u $ static level, near minimum
Xready_inverter_p ready_b ready vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ static level, near minimum
Xready_inverter_n ready_b ready vss vss sg13_lv_nmos w=0.15u l=0.13u $ static level, near minimum
* out is the nand of the inverted s2o and ready, so out goes high while the bias is off or not yet good
* the inverter's weak pmos puts its threshold near the mirror node's level, so xmirror_out switches at the vds of
* xmirror_diode and the trip holds over temperature (0.06 mv from 27 c to -40 c and 125 c at tt)
Xs2o_inverter_p s2o_b s2o vdd vdd sg13_lv_pmos w=0.15u l=0.4u $ weak, threshold about 0.45 v
Xs2o_inverter_n s2o_b s2o vss vss sg13_lv_nmos w=0.5u l=0.13u $ strong, pulls s2o_b down fast on the rising edge of out
Xinverter_p out s2o_b vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives the buffer and 10 ff of wire
Xinverter_n out s2o_b out_stack vss sg13_lv_nmos w=0.5u l=0.13u $ half the pmos width for a mid-rail switching point
Xready_p out ready vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ forces out high while ready is low
Xready_n out_stack ready vss vss sg13_lv_nmos w=2u l=0.13u $ wide, so the stack drop adds little to the falling edge

* wiring
Xwire_pre pre vss cparasitic c=20f
Xwire_foldp foldp vss cparasitic c=5f
Xwire_s2o s2o vss cparasitic c=5f
Xwire_mirror mirror vss cparasitic c=3f
Xwire_s2o_b s2o_b vss cparasitic c=2f
Xwire_out out vss cparasitic c=10f
Xwire_lowdrive lowdrive vss cparasitic c=3f
Xwire_highdrive highdrive vss cparasitic c=3f

.ends rt_stage2
