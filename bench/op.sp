rintrim operating point at the trip
.include cells/rintrim.spice
.include bench/fixture.spice

vsweep inps 0 dc 0
bthermal thermal 0 v = 8.617333e-5 * (temper + 273.15)

.include bench/trip.spice

.control
op
let tail = @n.xdut.xcore.xpreamp.xtail.nsg13_lv_pmos[ids] * 1e6
let pair = @n.xdut.xcore.xpreamp.xinp.nsg13_hv_pmos[ids]
let gm = @n.xdut.xcore.xpreamp.xinp.nsg13_hv_pmos[gm]
let fold = (pair + @n.xdut.xcore.xpreamp.xcascodep.nsg13_lv_nmos[ids]) * 1e6
let unit = @n.xdut.xcore.xtrimdac.xseg0.nsg13_lv_nmos[ids] * 1e9
let foldnode = v(xdut.foldp)
let trip2 = v(xdut.pre)
let gmus = gm * 1e6
let gmid = gm / pair
echo "tail_ua = $&tail"
echo "fold_ua = $&fold"
echo "gm1_us = $&gmus"
* inversion coefficient from gm/id, with the hv pmos slope factor of 1.54 and ut at 27 c
let ratio = 2 / (gmid * 1.54 * 0.025865) - 1
let ic = (ratio * ratio - 1) / 4
echo "gm1_over_id = $&gmid"
echo "gm1_ic = $&ic"
echo "unit_na = $&unit"
echo "fold_v = $&foldnode"
echo "stage2_trip_v = $&trip2"

* dac reference diode, which must sit 4 thermal voltages or more above vss to saturate
let refvgs = v(xdut.idac) / v(thermal)
let reference = @n.xdut.xcore.xtrimdac.xref.nsg13_lv_nmos[ids]
let unitexcess = 100 * (@n.xdut.xcore.xtrimdac.xseg0.nsg13_lv_nmos[ids] * 63 / reference - 1)
echo "dac_reference_ut = $&refvgs"
echo "dac_unit_excess_pct = $&unitexcess"

* pre held by the clamps 50 mV either side of the trip
let below = $trip - 50m
let above = $trip + 50m
set below = "$&below"
set above = "$&above"
alter vsweep dc = $below
op
let prelow = v(xdut.pre)
echo "pre_low_v = $&prelow"
alter vsweep dc = $above
op
let prehigh = v(xdut.pre)
echo "pre_high_v = $&prehigh"
.endc
.end
