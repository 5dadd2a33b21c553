* DCM buck power stage for the application bench, outside the IP, with behavioural switches, sources and controller
.subckt dcm_buck sense out

* supplies
vin vin 0 dc 3.3
vout load 0 dc 1.0

* cycle timing
* set for 1 A/us (1 A peak, 2 ns of dead time either side of the low side's window) and altered by the
* application bench for each slope, as is the inductor
vhigh high 0 dc 0 pulse(0 1 100n 1n 1n 438.6n 1.859u)
vwindow window 0 dc 0 pulse(0 1 541.6n 1n 1n 1.415u 1.859u)

* high-side and low-side switches, 50 mOhm each, with body diodes
bhigh vin sw i = v(vin, sw) * (20 * v(high) + 1u)
blow sw 0 i = v(sw) * (20 * v(lowgate) + 1u)
dhigh sw vin body
dlow 0 sw body
.model body d(is=1e-12 n=1 rs=0.02)

* output capacitance, and a snubber near sqrt(L / C) for the three inductors, so the ringing after each
* opening dies before the next cycle
csw sw 0 200p
rsnubber sw snubber 70
csnubber snubber 0 1n

* inductor, 1.0 V across it while the low side conducts
lbuck sw load 1u

* sense path
* the sense node follows sw while the low side is on. While it is off, the node is held on power ground, so inp
* rests at inn's level and never sees the body diodes' -0.7 V or the high side's 3.3 V.
bpass sw sense i = v(sw, sense) * 0.1 * v(lowgate)
bhold sense 0 i = v(sense) * 0.1 * (1 - v(lowgate))

* controller
awindow [window] [windowd] threshold
.model threshold adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
aout [out] [outd] halfsupply
.model halfsupply adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)

* out is ignored for 50 ns after the low side turns on, while the comparator recovers from the held input
ablank windowd unblanked blanking
.model blanking d_buffer(rise_delay=50n fall_delay=1p)
azero [outd unblanked] zero fast
.model fast d_and(rise_delay=1p fall_delay=1p)

* one opening a cycle, released while the window is low
ainvert windowd idle inverter
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
atie tied pullup
.model pullup d_pullup(load=0)
aseen tied zero NULL idle seen notseen latch
.model latch d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)

* control delay of 5 ns from out to the opening, 4.5 ns in the gate and half the driver's 1 ns edge
agate [windowd notseen] gated control
.model control d_and(rise_delay=1p fall_delay=4.5n)
adrive [gated] [lowgate] driver
.model driver dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
.ends dcm_buck
