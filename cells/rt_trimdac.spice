.subckt rt_trimdac vdd vss foldp foldn vbn idac centre trim5 trim4 trim3 trim2 trim1 trim0

* fixed folding sources
Xfixp foldp vbn vss vss sg13_lv_nmos w=8u l=4u m=11 $ fold unit, 11 x 2 ua
Xfixn foldn vbn vss vss sg13_lv_nmos w=8u l=4u m=11 $ fold unit, 11 x 2 ua

* dac reference
Xref idac idac vss vss sg13_lv_nmos w=0.75u l=10u m=63 $ 63 units so i0 = idac/63, ic about 0.5; the centring unit has the 64th slot

* dac segments
Xseg0 seg0 idac vss vss sg13_lv_nmos w=0.75u l=10u m=1 $ weight 1
Xseg1 seg1 idac vss vss sg13_lv_nmos w=0.75u l=10u m=2 $ weight 2
Xseg2 seg2 idac vss vss sg13_lv_nmos w=0.75u l=10u m=4 $ weight 4
Xseg3 seg3 idac vss vss sg13_lv_nmos w=0.75u l=10u m=8 $ weight 8
Xseg4 seg4 idac vss vss sg13_lv_nmos w=0.75u l=10u m=16 $ weight 16
Xseg5 seg5 idac vss vss sg13_lv_nmos w=0.75u l=10u m=32 $ weight 32
Xbalance foldn idac vss vss sg13_lv_nmos w=0.75u l=10u m=1 $ one unit so code 0 gives zero difference
Xcentre centre_unit idac vss vss sg13_lv_nmos w=0.75u l=10u m=1 $ centring unit, half a step on foldn, next to the balance unit

* steering switches
Xsteerp0 foldp trim0 seg0 vss sg13_lv_nmos w=1u l=0.13u $ under 2 mv drop at 32 units
Xsteern0 foldn trim0_b seg0 vss sg13_lv_nmos w=1u l=0.13u $ same as its pair
Xsteerp1 foldp trim1 seg1 vss sg13_lv_nmos w=1u l=0.13u $ under 2 mv drop at 32 units
Xsteern1 foldn trim1_b seg1 vss sg13_lv_nmos w=1u l=0.13u $ same as its pair
Xsteerp2 foldp trim2 seg2 vss sg13_lv_nmos w=1u l=0.13u $ under 2 mv drop at 32 units
Xsteern2 foldn trim2_b seg2 vss sg13_lv_nmos w=1u l=0.13u $ same as its pair
Xsteerp3 foldp trim3 seg3 vss sg13_lv_nmos w=1u l=0.13u $ under 2 mv drop at 32 units
Xsteern3 foldn trim3_b seg3 vss sg13_lv_nmos w=1u l=0.13u $ same as its pair
Xsteerp4 foldp trim4 seg4 vss sg13_lv_nmos w=1u l=0.13u $ under 2 mv drop at 32 units
Xsteern4 foldn trim4_b seg4 vss sg13_lv_nmos w=1u l=0.13u $ same as its pair

* the sign bit is inverted, so the 32-unit segment sits on foldp at code 0
Xsteerp5 foldp trim5_b seg5 vss sg13_lv_nmos w=1u l=0.13u $ under 2 mv drop at 32 units
Xsteern5 foldn trim5 seg5 vss sg13_lv_nmos w=1u l=0.13u $ same as its pair

* centring switch, open while centre is low. It is left open rather than steered to a dump, because a dump
* at vdd needs a second switch, an inverter and a vdd wire among the folding buses. The open switch leaks
* 2.7 nA from foldn at ff and 125 C (about 3 % of a step), under 0.01 nA at tt.
Xsteerc foldn centre centre_unit vss sg13_lv_nmos w=1u l=0.13u $ same as the steering switches

* bit complements
Xinvp0 trim0_b trim0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ static level, near minimum
Xinvn0 trim0_b trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u $ static level, near minimum
Xinvp1 trim1_b trim1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ static level, near minimum
Xinvn1 trim1_b trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ static level, near minimum
Xinvp2 trim2_b trim2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ static level, near minimum
Xinvn2 trim2_b trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u $ static level, near minimum
Xinvp3 trim3_b trim3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ static level, near minimum
Xinvn3 trim3_b trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u $ static level, near minimum
Xinvp4 trim4_b trim4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ static level, near minimum
Xinvn4 trim4_b trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u $ static level, near minimum
Xinvp5 trim5_b trim5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ static level, near minimum
Xinvn5 trim5_b trim5 vss vss sg13_lv_nmos w=0.3u l=0.13u $ static level, near minimum


.ends rt_trimdac
